Design notes
============

Each entry is a design failure met while building the first cut, with its cause and fix. Figures name the run that made them.

DACs and bias
-------------

Second operating point of the cascode bias
   VCN was first fed by a PMOS copy of the bias master, and the master itself needs VCN. At ss_cold the loop settled in a low state (VCN 0.68 V, references in triode, a gain error of 1.14 % and a handover error of -1.03 LSB, in ``signoff sim signoff/ragtrack.toml dacmm --corner ss_cold --samples 0``). A small start-up device from IREF to VCN was too weak to pull it out. VCN and the PMOS cascode gate VPC are now fed from IREF alone, so the only loop left runs through the coarse reference and is negative. The start-up device was removed.

PMOS cascode gate near ground at ss_cold
   A 1/8 PMOS diode put VPC at 5 mV at ss_cold. A 4/8 diode and wide 64/0.5 cascodes put it at 0.26 V (operating points of a scratch copy of the dacmm deck).

Mismatch of devices written with m
   The kit scales threshold mismatch by 1/sqrt(l w mult), and ngspice's m does not set mult, so a bias PMOS written as m=16 kept the sigma of one finger. The handover figures read 0.214 and 0.199 LSB in ``signoff sim signoff/ragtrack.toml dacmm --corner tt`` (30 samples at -40 C). Single wide devices (W=360) brought them to 0.068 and 0.069 LSB in the same run, and the CI run in the README repeats them.

PMOS headroom at ss_cold
   The bias PMOS needs 1.2 to 1.3 V of VSG at ss_cold (operating points of a scratch copy of the dacmm deck), which leaves about 0.5 V for the master branch. The PMOS runs in weak inversion, and the DAC bottom devices run at a low VDS (W=40, L=10), for this reason.

Comparator
----------

Trim span moved with process
   Trim units mirrored straight from the tail reference moved the span by about 8 % between tt, ss and ff (DC sweeps of a scratch deck at 27 C and 1.8 V). The 35 nA units run in deep weak inversion, in another model bin than the tail. One finger of the tail reference now feeds a PMOS mirror into a 17-unit trim reference, so every current ratio is between identical devices, and the span moves by 0.25 % in the same sweeps.

Short binary trim steps
   The middle-code step was 13 % short in the same DC sweeps, because each group's node voltage fell with the group's current. The steering switches now have one finger per unit.

StrongARM always decided one way
   The NAND latch loaded the two StrongARM outputs differently, depending on the state it held (seen in ``signoff sim signoff/ragtrack.toml decide --corner tt``). Two inverters now sit on each output ahead of the NAND latch.

Preamp noise
   The preamp pole sat near 120 MHz and the noise estimate read 0.207 mV in ``signoff sim signoff/ragtrack.toml noise --corner tt``. A 390 fF MIM capacitor on each output puts the pole near 13 MHz.

VT sink in a narrow-width bin
   A 1/8 scaled copy of the coarse bottom device (1.25/10) gave 0.19 uA, not 1 uA, in an operating point of a scratch deck at tt. The sink is now 5/10, the fine unit's bottom device.

Latch offset
   The first latch (inputs 4/0.5, cross-coupled pairs 1/0.3) left trimmed offsets of +0.49 mV and +0.31 mV at 1.62 V, and -0.35 mV at 1.98 V, on the first two samples of ``signoff sim signoff/ragtrack.toml trim --corner tt --samples 2``, against 0.3 mV. Those runs lacked the kit's compatibility mode (see the benches below), so their figures are not those of the signed-off samples. On the same grounds the latch was enlarged to inputs of 8/1 and cross-coupled pairs of 4/1, which lowers its offset over the preamp gain from about 0.54 mV to 0.19 mV for the input pair. The first latch was not simulated again with the compatibility mode.

Trimmed offset over the supply
   The specification's limit of 0.3 mV at 27 C from 1.62 to 1.98 V was missed on 1 of 180 values by the sign-off run before the second attempt (0.3164 mV at ff_hot sample 13, 1.62 V). The trim leaves up to half a step (0.18 mV) at 1.8 V, and the trimmed offset then moves by up to about 0.17 mV towards either end of the supply range, against the 0.05 mV that the plan allowed.

   - Attempt 1, with the first cut: the larger latch described above. The 20 samples at each process corner of that run stayed within 0.2969 mV but for the one value above.
   - Attempt 2: scratch runs of the trim deck at each sample's trim code, with a load 30 % larger (res_high_po l=84, gain about 8), with a latch of four times the area (inputs 16/2, cross-coupled pairs 8/2), and with both. On ff_hot 13 the swing from 1.62 to 1.98 V was 0.32 mV as built, 0.25 mV with the larger load and 0.19 mV with the larger latch. With both changes, on ff_hot 13 and 20, ss_cold 20 and tt 4, the offset was highest at both ends of the supply range (up to 0.30 mV above its value at 1.8 V on tt 4), which is no better. The larger latch alone was then run on the other three samples too, where it cut the swing from 0.34 to 0.41 mV down to 0.18 to 0.20 mV, so it was kept (inputs 16/2, cross-coupled pairs 8/2). The decision time rose to at most 14.2 ns (ss_hot, drop 0.3) and the noise estimate fell to 0.083 mV at tt (``signoff sim signoff/ragtrack.toml decide noise --corner tt,ss_hot,ss_cold``). With it, ``signoff sim signoff/ragtrack.toml trim`` (20 samples at tt, ss_cold and ff_hot) met the row at 0.2656 mV worst (ss_cold sample 15).
   - Analysis from operating points without mismatch at code 31: over 1.62 to 1.98 V the tail current moves by 1.7 %, the pair's gm by 2.3 %, the trim reference by 3.4 % (its NMOS feed and PMOS mirror both see a drain voltage that follows the supply) and single trim units by 3.4 to 5.5 %, depending on their side. The trim voltage (trim current over gm) therefore follows the supply, and so does the imbalance of 31.5 units between the two sides. A trim reference whose devices see no supply-following drain voltage is the next attempt.

Logic
-----

Tolerance on transistors
   With reltol=1e-3 the count jumped from 7 to 10 on the standard cells, so every run that holds the logic keeps reltol=1e-4.

Port order after synthesis
   read_slang writes the module's ports in another order, so the converter takes the port order of the SPICE subcircuit as an argument.

Benches
-------

Supply ramp stopped with a time step too small
   The first track bench fed IREF from an ideal 16 uA source. While the supply ramped, the coarse reference could not yet sink that current, the source drove IREF far above the rail, and ngspice stopped near 2.6 us (VDD about 0.46 V) with a time step too small (``signoff sim signoff/ragtrack.toml track --corner tt``, and scratch batch runs of its deck). A PMOS mirror from the rail as the source cured it but read the DAC gain as -0.42 % in the same command, its own VSD error. The bench source is now the ideal current with a PMOS clamp to the rail, which is off in normal operation, and the gain reads +0.045 % at tt in the CI run that the README names.

Run time of the trim bench
   With both DAC arrays switched off in the trim bench, a one-clock decision took 2.3 s, against 0.8 s with the reference cells alone (timed scratch transients of the trim deck at tt). The trim bench now holds the reference cells of both DACs and no array.

Command benches without the kit's compatibility mode
   libngspice does not read the start-up file that signoff names in SPICE_USERINIT_DIR, so the first trim and track runs ran without ngbehavior=hsa and one thread a run. The same seed then gave another mismatch draw (trim code 31 for tt sample 1 in the first whole ``signoff run``, against 30 when that sample's deck was rerun with the start-up file). The session now sources that start-up file before it loads a deck.

Track bench past its time-out
   In the first CI run the track bench at ff_hot had not finished after 20 minutes while eight runs shared eight cores, so the settle and settled_error rows had no value there. Its time-out is now 45 minutes. The run time itself is recorded under the budgets below.

Idle code glitch at ss_cold (open)
   In both CI runs the track bench read CODE as 13 on one idle clock before the step at ss_cold, with the count at 0. A scratch rerun of that deck showed the slave node of one CODE flip-flop (a sky130_fd_sc_hd__dfrtn_1) turning high at a rising clock edge and back at the next falling edge, with D low, its master holding and RESET_B high. The tracking after the step was not affected, and tt, ss_hot and the mismatch samples read 0. The cause is not found yet, and the item stands in the pending list.

No pause inside a transient
   ngspice's stop and resume did not stop a transient that libngspice runs, so each bisection step is a transient of its own from a fresh operating point.

Run budgets
-----------

These are counts from the CI run that the README's results name (commit 42cb94b), in which eight runs at a time shared eight cores. They are records, not limits of any test.

.. list-table::
   :header-rows: 1

   * - Run
     - Budget
     - Measured
   * - track, one corner or sample
     - 5 core-minutes
     - 1090 to 1274 s of one core (missed, the standard cells on transistors cost about 5 s a clock)
   * - trim, one sample
     - 40 s, one ngspice session
     - 109 to 124 s in one session (missed)
   * - dacmm, one sample
     - 12 s
     - 2 to 4 s
   * - CI, whole
     - 30 minutes on 8 cores
     - 2787 s (missed)
