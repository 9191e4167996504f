Design notes
============

Each entry is a design failure met while building the first cut, with its cause and fix. Figures name the run that made them.

DACs and bias
-------------

Second operating point of the cascode bias
   VCN was first fed by a PMOS copy of the bias master, and the master itself needs VCN. At ss_cold the loop settled in a low state (VCN 0.68 V, references in triode, a gain error of 1.14 % and a handover error of -1.03 LSB). A small start-up device from IREF to VCN was too weak to pull it out. VCN and the PMOS cascode gate VPC are now fed from IREF alone, so the only loop left runs through the coarse reference and is negative. The start-up device was removed.

PMOS cascode gate near ground at ss_cold
   A 1/8 PMOS diode put VPC at 5 mV at ss_cold. A 4/8 diode and wide 64/0.5 cascodes put it at 0.26 V.

Mismatch of devices written with m
   The kit scales threshold mismatch by 1/sqrt(l w mult), and ngspice's m does not set mult, so a bias PMOS written as m=16 kept the sigma of one finger. The handover figures read 0.214 and 0.199 LSB. Single wide devices (W=360) brought them to 0.068 and 0.069 LSB.

PMOS headroom at ss_cold
   The bias PMOS needs 1.2 to 1.3 V of VSG at ss_cold, which leaves about 0.5 V for the master branch. The PMOS runs in weak inversion, and the DAC bottom devices run at a low VDS (W=40, L=10), for this reason.

Comparator
----------

Trim span moved with process
   Trim units mirrored straight from the tail reference moved the span by about 8 % between tt, ss and ff. The 35 nA units run in deep weak inversion, in another model bin than the tail. One finger of the tail reference now feeds a PMOS mirror into a 17-unit trim reference, so every current ratio is between identical devices, and the span moves by 0.25 %.

Short binary trim steps
   The middle-code step was 13 % short, because each group's node voltage fell with the group's current. The steering switches now have one finger per unit.

StrongARM always decided one way
   The NAND latch loaded the two StrongARM outputs differently, depending on the state it held. Two inverters now sit on each output ahead of the NAND latch.

Preamp noise
   The preamp pole sat near 120 MHz and the noise estimate read 0.207 mV. A 390 fF MIM capacitor on each output puts the pole near 13 MHz.

VT sink in a narrow-width bin
   A 1/8 scaled copy of the coarse bottom device (1.25/10) gave 0.19 uA, not 1 uA. The sink is now 5/10, the fine unit's bottom device.

Trimmed offset moved with the supply
   The first latch (inputs 4/0.5, cross-coupled pairs 1/0.3) left a trimmed offset of +0.49 mV at 1.62 V and -0.35 mV at 1.98 V on one mismatch sample, against 0.3 mV. The sample without mismatch moved by only 0.12 mV over the same range, so the latch's mismatch, which changes with the supply, was the cause, and the trim at 1.8 V cannot follow it. The latch was enlarged to inputs of 8/1 and cross-coupled pairs of 4/1. On a scratch sample the trimmed offset's swing from 1.62 to 1.98 V fell from 0.69 mV to 0.32 mV.

Logic
-----

Tolerance on transistors
   With reltol=1e-3 the count jumped from 7 to 10 on the standard cells, so every run that holds the logic keeps reltol=1e-4.

Port order after synthesis
   read_slang writes the module's ports in another order, so the converter takes the port order of the SPICE subcircuit as an argument.

Benches
-------

Run time of the trim bench
   With both DAC arrays switched off in the trim bench, a one-clock decision took 2.3 s, against 0.8 s with the reference cells alone. The trim bench now holds the reference cells of both DACs and no array.

No pause inside a transient
   ngspice's stop and resume did not stop a transient that libngspice runs, so each bisection step is a transient of its own from a fresh operating point.
