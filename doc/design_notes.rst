Design notes
============

Each entry is a design failure met while building the circuit, with its cause and fix. Figures name the run that made them.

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

Fine half-LSB unit from a narrow device
   The half-LSB units centre the error band (the entry under the logic below). The fine array's 0.5 uA unit was first half the fine unit's width at its length (2.5/10), and ran 10 % low from its narrow width: half_fine_lsb read -0.047 to -0.057 LSB and missed its systematic row of 0.05 LSB at ss (``signoff sim signoff/ragtrack.toml dacmm --corner C --samples 0``). It is now the unit's width at twice the length (5/20), at the same inversion level, and reads +0.008 to +0.010 LSB. Its switch is half the unit's W/L at 0.5/1, because half its width would be below the kit's 0.42 um. The coarse unit's half (20/10) reads within 0.0032 LSB.

Coarse DAC still moving at the decision edge
   The hold-out step to 150 mA at ff_hot showed the coarse array sinking about 1.5 uA away from its settled current when the comparator decided, 0.5 us after the move. A scratch transient of the bias and both DACs alone (ideal 16 uA IREF, 1 kohm replica, code 144 with C0 toggled every 1 us with 2 ns edges) showed the cause. A unit's switch sits between its bottom device and its cascode, so an off unit has its bottom drain at 0 V, and one that turns on lifts it into saturation. The bottom device's gate charge changes with it, and the coarse gate line (IREF, about 75 pF behind the reference's 1/gm of about 4.5 kohm) jumps and decays:

   .. list-table:: Scratch transient of bias and DACs at code 144 with C0 toggled, before the mend
      :header-rows: 1

      * - Corner
        - IREF jump
        - Time constant
        - Error at the decision edge
        - A clock later
      * - tt
        - +2.43 mV
        - 0.355 us
        - +1.38 uA
        - +0.33 uA
      * - ff_hot
        - +3.07 mV
        - 0.40 us
        - +1.69 uA
        - +0.51 uA

   With the centred band the 150 mA point sits 2 uA above count 144 (148 uA), so this residual decided the wrong way. ``signoff sim signoff/ragtrack.toml track --corner ss_hot --samples 0`` before the mend (commit e727c6c) stepped the count 136, 144, 136, 144, 152 on the climb, and CODE read 144 on two clocks of the bobble, where the model read 152 (code_diff_lsb 1).

   - Smaller bottom devices settle the line faster, since its time constant is the gates' capacitance over the reference's gm. A quarter-area unit (20/5) cut the residual to 0.04 and 0.08 uA at tt and ff_hot in the scratch run, but it doubles the unit's sigma, and the 16 uA handover error, almost all coarse, would pass its budget of 0.085 LSB. Holding the sigma needs W L in proportion to the square of gm/ID, which lifts IREF by about 0.3 V and takes the bias master's headroom at ss_cold (an estimate, not simulated).
   - Steering the off units' current to the supply would keep every drain where it is but cost hundreds of uW against the power row.
   - An active drive of the gate line would be a feedback amplifier with its own stability row, and was not needed.

   Each coarse cell (``dac_coarse_cell``, and the half-LSB cell) now has a cancelling gate on IREF, an NMOS of 12/10 (6/10 in the half cell) with its source and drain on the cell's inverted select, whose channel forms as the cell turns on and takes up the charge that the bottom gate gives off. A clearing NMOS (1.5/1) pulls the drain of a cell that turns off to 0 V in about the time that an on drain takes to rise. Without it the off drain decayed in about 50 ns through its own bottom device while the cancelling gate acted in 1.5 ns, and the reference rectified the IREF spikes of up to 30 mV at the 120/128 moves and pumped IREF down by 0.3 mV (-0.06 LSB). A faster clearing device (1/0.15 or 2/0.5) turned the 120/128 error to +0.026 to +0.031 LSB. The inverter of each cell is 2/0.5 and 4/0.5, because at 0.15 um an on cell leaked 0.4 uA at ff_hot (7 uA at code 144). The two references keep the plain unit. Cancelling widths of 10 and 14 um gave 0.057 and 0.067 LSB worst, 11 and 13 um 0.033 to 0.037 LSB, and 12 um 0.021 LSB, so the mend rests on the kit's quasi-static charge split in moderate inversion at L = 10. The array's wire estimates rose by a third (IREF and VCN 80 fF, VS 100 fF).

   The new DAC step bench (``benches/dac_step.sp``, ``benches/dac_step.py``) drives the bias, both DACs and the input mux, with the comparator's input capacitance on INP and INN, the rail's 0.2 ohm, 2 nH and decoupling, VS on the 1 kohm replica, and the ten DAC pins through 1 kohm with 1 ns edges. It runs the 15/16 bobble, 16 to 24, and the 120/128, 144/152 and 240/248 bobbles, each after five clocks that settle the jump to its first code, and compares the current 0.5 us after every move with the operating point of the same code. The project row dac_settling holds the worst at 0.05 LSB of the range.

   .. list-table:: ``signoff sim signoff/ragtrack.toml dac_step --corner C --samples 0``, worst residual, before (commit 9763912) and after (commit 2b21101) the mend
      :header-rows: 1

      * - Corner
        - Before
        - After
        - After, worst of 15/16, 120/128, 144/152 and 240/248
      * - tt
        - 0.288 LSB
        - 0.0200 LSB
        - +0.014, +0.020, +0.006, +0.008 LSB
      * - ss_cold
        - 0.244 LSB
        - 0.0211 LSB
        - +0.013, +0.021, +0.004, +0.005 LSB
      * - ss_hot
        - 0.348 LSB
        - 0.0162 LSB
        - +0.010, -0.016, -0.004, -0.007 LSB
      * - ff_hot
        - 0.356 LSB
        - 0.0140 LSB
        - +0.014, +0.010, -0.007, +0.011 LSB

   The traces of IREF, VCN, IFINE and the DAC current less its settled value were read around every bobble at each corner, before and after. IREF sat 0.6 to 1.3 mV off at the decision edges and now sits within 0.1 mV, with spikes of up to 30 mV at the 120/128 moves that settle within nanoseconds. IFINE follows IREF through the bias and now sits within 0.12 mV. VCN is still 1.3 to 9 mV off at the decision edges, the cascodes' charge on a weakly driven line, and this is most of the 0.005 to 0.01 LSB that remains. After long holds the transient's current matches the operating point to about 1 nA. The same track run on the mended circuit (commit a66f58c) then climbed 136, 144, 152 and bobbled 144/152 with CODE 152 from clock 34 to the end, as the model did (code_diff_lsb 0).

   The mend adds no bias current. A 0 V source on the coarse array's new supply pin (a scratch copy of the DAC step deck) read 0.1 nA static at tt, 0.15 uA in a one-bit bobble such as the power bench's 16/24 window, and 3.9 uA (7 uW) in the 120/128 bobble, where every cell switches.

Stretch handover figures on new mismatch draws
   The handover figures at 30 samples moved with the mend although no device that carries the DACs' current changed size (``signoff sim signoff/ragtrack.toml dacmm --corner tt -j 2``, 30 samples at -40 C): the 15 uA error from 0.0623 to 0.0694 LSB and the handover step from 0.0643 to 0.0713 LSB, while the 16 uA error fell from 0.0549 to 0.0331 LSB. ngspice hands out mismatch draws in netlist order, and the new devices of the coarse array shift the draws of every device after them. At 300 samples of copies of each commit the figures agree within the estimate's error of about 4 %: the 15 uA error 0.0662, 0.0665 and 0.0662 LSB, the 16 uA error 0.0465, 0.0465 and 0.0414 LSB, and the step 0.0655, 0.0638 and 0.0676 LSB at commits 1b11798, 215fb4a and 2b21101. The two stretch rows at 0.0555 LSB stay missed, and the design budgets of 0.085 LSB and the specification's 0.1111 LSB are met.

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
   - Attempt 3: the trim reference named above. ITRIM comes from a cascoded PMOS output of the bias (Xtrim_top, Xtrim_cascode), and the 17 reference units and every trim unit sit below cascodes whose gates share ITAIL. Its first check, ``signoff sim signoff/ragtrack.toml trim --corner tt --samples 2``, gave codes 31 and 29 and, for sample 2, +0.074, +0.127 and +0.238 mV at 1.62, 1.8 and 1.98 V. That bench still drove the trim pins at 1.8 V at every supply (see the benches below). With the pins at the supply, the same samples read -0.045, -0.0725 and -0.0875 mV (sample 1) and +0.015, +0.1175 and +0.2225 mV (sample 2) in ``signoff sim signoff/ragtrack.toml trim --corner tt --samples 2 -j 2``, so sample 2 still moved by 0.21 mV.
   - Analysis of attempt 3, from operating points of a scratch copy of the trim deck without mismatch (tt, 27 C, code 31, normal mode), and from the same deck with a 5 mV source in series with the gate of one StrongARM device, whose input offset the trim bench's approximation then found at 1.62 and 1.98 V. The trim currents are flat now (table below). What follows the supply is the StrongARM: the input offset that the threshold of one NMOS cross-coupled device causes grows by 58 % from 1.62 to 1.98 V, because the StrongARM input pair's gates sit at the preamp's output common mode (VDD - 0.35 V) and the strong tail switch (2/0.15) lets that pair's overdrive follow it. The input pair and the PMOS pair hardly move (0.155 to 0.151 and 0.035 to 0.032 mV for each mV). For tt sample 2 the preamp alone balanced its outputs at -0.211, -0.224 and -0.236 mV (operating points with its mismatch), so the latch's share was +0.23, +0.34 and +0.46 mV. The pair's gm still rises 2.3 % against flat trim units, which moves a trimmed offset by about 2 % of its trim voltage.

   .. list-table:: Change from 1.62 to 1.98 V without mismatch (tt, 27 C, code 31)
      :header-rows: 1

      * - Quantity
        - Attempt 3
        - Attempts 4 and 6
      * - Tail current (20.2 uA)
        - +1.73 %
        - +0.41 %
      * - Pair's gm (211 uS a device)
        - +2.30 %
        - +1.17 %
      * - ITAIL and ITRIM
        - +0.02 %
        - +0.02 %
      * - Trim unit (38 nA)
        - +0.08 %
        - +0.04 %
      * - Trim voltage, unit current over gm
        - -2.17 %
        - -1.12 %
      * - Input offset for 1 mV on one NMOS cross-coupled device
        - 0.125 to 0.197 mV
        - 0.022 to 0.027 mV (attempt 4), 0.044 to 0.060 mV (attempt 6)

   - Attempt 4: sizes only. The StrongARM tail switch went from 2/0.15 to 0.42/2, so that the switch's current, not the supply, sets the input pair's overdrive. The tail and its reference went from 2/4 to 0.5/8 with the same finger counts, because a narrow long device holds its current best at the tail's VDS (0.4 % against 1.7 %, and 1.4 % at 8/16). The weaker switch slowed the evaluation, and the latch's kickback then reached the input more through the 1 kohm sense source than through the 1 ohm load source. A mismatch-free offset read 0.020 mV higher with the load node fed through 1 ohm than through 1 kohm, a shift that test mode, with both inputs on VT, cannot see. MIM capacitors of 20 by 20 um (about 800 fF) on the preamp outputs bring it to 0.005 mV. With these sizes ``signoff sim signoff/ragtrack.toml trim --corner CORNER --samples 20 -j 2`` read a worst offset_27c_mv of 0.21 mV at tt and ss_cold and 0.205 mV at ff_hot (sample 17, 1.62 V, each time), an offset_temp_mv of at most 0.94 mV (ss_cold sample 17) and spans from 10.89 to 12.11 mV, and the decision time was 33.3 ns at ss_hot with drop 0.3. The layout generator of cmp_core puts every logic device outside the StrongARM pairs into one row of 0.15 um gates and stops on a 2 um tail switch, so this switch was not kept.
   - Attempt 5, not kept: ITRIM 3.5 % lower (Xtrim_top w=27.14) on attempt 4, to bring the span into the plan's 10.5 to 11.5 mV and the half step down by about 6 uV. Scratch runs of the trim deck on tt samples 2, 7, 10, 14, 16 and 17 moved codes and residuals (sample 7 from 0.1625 to 0.1925 mV, sample 17 from 0.21 to 0.08 mV) and gave spans from 10.79 to 11.68 mV. The gain is smaller than the spread, and the smallest span would lose about 0.4 mV of its margin, so ITRIM stays at 625 nA.
   - Attempt 6, kept: attempt 4 with the tail switch at the row's length, 0.42/0.15. Alone, that switch limits the current less (0.057 to 0.083 mV for each mV on an NMOS cross-coupled device). The StrongARM input pair went from 16/2 to 32/2, so that the switch holds the wider pair at a lower overdrive, and the NMOS cross-coupled pair from 8/2 to 16/2, which cuts its threshold sigma by 1.4. For the same threshold sigma per area, the supply-dependent part of the latch's share is then about a sixth of attempt 3's and twice attempt 4's. The kickback shift reads 0.010 mV. The decision time is at most 10.4 ns (ss_hot, drop 0.0, ``signoff sim signoff/ragtrack.toml decide --corner tt,ss_hot,ss_cold,ff_hot -j 2``), the noise estimate 0.065 mV (``signoff sim signoff/ragtrack.toml noise --corner tt``), and the layout generator draws the core at 365.5 by 100 um (``python3 layout/cmp_core.py --netlist cells/cmp_core.spice`` into a scratch file). The bias is unchanged.

   .. list-table:: Attempt 6 on the schematic, ``signoff sim signoff/ragtrack.toml trim --corner CORNER --samples 20 -j 2 --schematic``
      :header-rows: 1

      * - Corner
        - offset_27c_mv, worst
        - offset_temp_mv, worst
        - span_mv
      * - tt
        - 0.1975 (samples 2 and 19)
        - 0.86 (sample 17)
        - 10.898 to 12.089
      * - ss_cold
        - 0.1975 (sample 19)
        - 0.915 (sample 17)
        - 10.906 to 12.076
      * - ff_hot
        - 0.2175 (sample 19, 1.98 V)
        - 0.7975 (sample 17)
        - 10.891 to 12.107

   - What is left on the schematic: by design the trim leaves up to half a step (0.17 to 0.19 mV) at 1.8 V, and the latch's kickback adds about 0.01 mV that test mode does not see (ff_hot sample 19 reads 0.2025 mV at 1.8 V). The trim voltage still moves by about 1.1 % from 1.62 to 1.98 V (1.5 % on sample 17, whose trim voltage is 3.8 mV), because the pair's source follows the input common mode and its body effect raises gm/ID with the supply, while the trim units stay flat. No size in the fixed topology makes the units follow gm. With the units' cascodes or the PMOS feed's cascode at 0.15 um the units still moved by 0.1 % (scratch operating points), and a tail of 0.5/12 gains 0.08 %. A worst offset of 0.2 mV on every sample therefore needs a topology change, such as trim units biased from a copy of the pair that follows its gm, or a finer step with a seventh trim bit.

Shared mismatch draws in the tail and the trim reference
   The schematic wrote the tail (32 units), its reference (4) and the trim reference (17) each as one instance with m, so the copies of each shared one mismatch draw, and the reference's error against the trim units was that of one unit, not of 17 in parallel. Each unit is now an instance of its own. The layout draws the same fingers in the same places, and its extraction, which every whole-design bench simulates, came out line for line as before, so no figure of the CI runs moves. ``signoff run signoff/cmp_core.toml`` (LVS against the split schematic) passed on the change.

Trimmed offset of the extracted core
   The first drawn core moved the trimmed offset with the supply far more than its schematic. Scratch runs of the trim bench with the cmp_core netlist that signoff extracted for ``signoff/cmp_core.toml`` read -0.165, -0.1625 and -0.3125 mV at 1.62, 1.8 and 1.98 V on tt sample 1, against 0.3 mV, and +0.075, +0.0775 and -0.2025 mV on ff_hot sample 1. Without mismatch (tt, code 31) the same netlist read +0.1375, +0.0225 and -0.0875 mV, a systematic 0.6 mV per volt, where the schematic reads 0.1775 to 0.1725 mV. The preamp's own offset stays flat (+0.265 to +0.259 mV on tt sample 1, operating points), and a 1 kohm load source in place of 1 ohm leaves -0.3 mV at 1.98 V, so the source was capacitive imbalance around the latch. The extracted netlist coupled 12.8 fF from OUTP to Q1 against 0.06 fF from OUTN to Q2, 9.7 fF from X1 to LTAIL against 2.5 fF from X2, and 22.9 fF from TRIM0 to OUTP against 0.4 fF to OUTN, because the script gave every channel's tracks in the order of their names.

   The wiring is now mirrored (the layout below). Every swinging net of the latch couples to OUTP and to OUTN alike within 0.08 fF, and OUTP and OUTN carry 193.8 and 193.0 fF. ``signoff sim signoff/ragtrack.toml trim --corner tt --samples 2 -j 2`` on the extracted core then read +0.040, +0.0175 and -0.0075 mV at 1.62, 1.8 and 1.98 V on sample 1 and -0.115, -0.1175 and -0.1175 mV on sample 2. These are other dies than the samples above, because the kit hands out its mismatch draws in the order of the instances and the extraction has changed, so only the slope compares, which is now below 0.1 mV per volt.


DEC crosses three times at 1 mV overdrive
   The first model bench timed DEC on the search deck of the track bench at ss_hot and saw it rise 16.8 ns after the clock edge, fall at 20.0 ns and rise for good at 27.5 ns. ``benches/decide.sp`` took DEC's first crossing, so the decision time of every earlier run (16.64 ns worst at ss_hot) was the glitch's first edge on the rising decisions. A trace of the decide deck on the extracted core at ss_hot with drop 0 shows the cause. Both StrongARM outputs fall together for about 10 ns, and the winning side Q2 dips to 0.82 V before the cross-coupled PMOS pull it back. That crosses the threshold of its minimum inverter, so RESETN is asserted from 20 to 27 ns while SETN already is, and the NAND latch passes both. The falling decisions were clean.

   - The decide bench writes CLK and DEC, and ``benches/decision_time.py`` times the last crossing before the falling edge (tested in ``tests/test_decision_time.py``). ``signoff sim signoff/ragtrack.toml decide --corner ss_hot`` read 26.33 ns for the rising decision and 16.58 ns for the falling one, against 100 ns.
   - The count is not affected, because the counter takes DEC on the falling edge, 470 ns after the last crossing, and the production trim reads DOUT as late. DOUT showed the glitch to the host.

   The first inverter of each side of the latch buffers now takes its PMOS source from the other StrongARM output (Q1B from Q2, Q2B from Q1), so it can only rise once its own output has fallen a PMOS threshold below the other, and SETN and RESETN are never asserted together. Both outputs still carry one inverter's gates and the other inverter's source, so their loads stay equal. Traces of Q1, Q2, Q1B, Q2B, SETN, RESETN, SET, RESET and DEC at ss_hot (drop 0, both decisions) and at tt show the winning side still dipping to 0.82 and 0.78 V while its buffer output stays below 0.03 V and its SETN or RESETN above 1.57 V. Only the losing side switches, and DEC makes one edge. The decide bench now counts DEC's crossings in the high half of each clock, and the project row decision_crossings holds them at exactly 1 at every corner and drop.

   .. list-table:: ``signoff sim signoff/cmp_core.toml decide --corner C -j 2`` on the extracted core, worst over the three drops, before and after the change
      :header-rows: 1

      * - Corner
        - Before, rising and falling (crossings)
        - After, rising and falling (crossings)
      * - tt
        - 10.39 and 10.37 ns (1)
        - 19.15 and 20.02 ns (1)
      * - ss_cold
        - 14.86 and 15.15 ns (1)
        - 26.98 and 28.02 ns (1)
      * - ss_hot
        - 26.33 and 16.58 ns (3 on the rising decision)
        - 30.71 and 32.49 ns (1)
      * - ff_hot
        - 13.81 and 8.70 ns (1)
        - 16.18 and 16.87 ns (1)

   The decision takes about twice as long at tt and ss_cold, because the old buffer fired on the common fall of both outputs, before the latch had regenerated (at tt the old DEC rose with Q1 at 0.75 V and Q2 at 0.9 V). The delay is now set by the StrongARM's regeneration: a first-inverter PMOS of 1.68 um gained 0.6 ns at ss_hot, and a skewed second inverter 0.5 to 0.9 ns, so neither was kept.

   - A skewed first inverter fed from VDD (NMOS 3.36 um, PMOS 0.42 um) crossed once at 1 mV and was faster (15.1 ns at ss_hot), but with a constant input within about 90 uV of the offset at ss_hot DEC crossed twice at every input tried down to 0.1 uV from it, because its threshold is a level that both outputs pass. It was not kept. The cross-sourced buffer showed no glitch at those inputs.
   - The trimmed offset did not move: ``signoff sim signoff/ragtrack.toml trim --corner tt --samples 2 -j 2`` before and after read the same trim codes (27 and 31), the same span and the same offsets, except one reading 10 uV apart (sample 1 at 1.98 V, -0.0113 and -0.0013 mV), one step of the search's resolution.
   - The layout script draws the two PMOS sources from Q2 and Q1 in place of VDD, with drops of equal length at mirror positions. Q1 and Q2 carry 97.18 and 97.05 fF of wiring (93.65 and 93.52 fF before) and SETN and RESETN 18.55 and 18.40 fF (unchanged), so the imbalance stays at 0.13 fF. ``signoff run signoff/cmp_core.toml`` ended in SIGNOFF PASS with LVS matching and the layout fault caught.
   - A scratch hazard: after copying the build folder into another working copy, make took the copied layout as newer than the changed netlist, and ``signoff sim`` simulated the stale extraction with unnamed nets and plausible numbers although LVS did not match. The layout must be written again (``layout/cmp_core.py``) after such a copy.


Logic
-----

Error band half an LSB low
   The loop bobbles between the two counts that bracket the sense current, and CODE was the lower of them, so the model's linearity record read -1.17 to -1.25 LSB in the fine range and down to -1.03 LSB in the coarse range, full scale read 240 and a load of 15.9 mA read 15 (the record under the model below). Centring the band needs half an LSB between a count and the current that it sinks. The DACs cannot sink less than the count, because VS sits within 0.25 V of the rail and no current can be sourced into it, and an offset taken off each range would make count 16 (16 - 4 = 12 uA) sink less than count 15 (14.5 uA), so that a load between them could settle on either side of the handover.

   Each DAC now has a half-LSB unit on its own gate line from the bias (4 uA in the coarse array, 0.5 uA in the fine array), which the logic selects with the range of the DAC code: COARSE_HALF from 16 up and FINE_HALF below. CODE holds the upper of the last two counts. Count n sinks n plus half an LSB, so the bobble between n and the count above holds for sense currents from n plus half an LSB to the count above plus half an LSB, and the upper count is the nearer. Count 15 sinks 15.5 uA and count 16 sinks 20 uA, so the DAC stays monotonic across the handover. The RTL, the directed and self-checking logic benches, the reset test, the flow's constraints (loads of the two selects), the model and the power bench's window (counts 16 and 24, which sink 20 and 28 uA about a 24 mA load) follow. The flow then routed 119 cells with no violation, 96.13 ns of setup slack and 0.0964 ns of hold slack, and sized the buffer on DEC to buf_2, which now also drives DOUT, so the searches load DEC with that cell. The co-simulated netlist keeps the drivers of the two selects on transistors as well, so 11 cells stay on transistors and 108 run in Icarus.

   At 150 mA the bobble is 144/152 and CODE reads 152 (0.25 LSB), where it read 144 (0.75 LSB). The settled-error row still reads 0.75 LSB, because it counts from the first clock in the band, where the climbing count passes 144 one clock before the bobble starts.

Tolerance on transistors
   With reltol=1e-3 the count jumped from 7 to 10 on the standard cells, so every run that holds the logic keeps reltol=1e-4.

Port order after synthesis
   read_slang writes the module's ports in another order, so the converter takes the port order of the SPICE subcircuit as an argument.

Flip-flop upsets on the kit's plain cells
   At ss_cold the track bench read CODE 13 on an idle clock with the count at 0 in both CI runs, and the count skipped 112 after the step in the review's CI run. A scratch batch run of the first 16 us of the track deck at ss_cold (trim code 31, the kit's plain cells) read CODE 13 from 14.1 to 14.6 us. There the storage nodes of three CODE flip-flops (dfrtn_1, slave side) rose from 0 to 1.53 V within one time step of 2.4 ns, 45 ns after the rising clock edge, while CLK, D, RESET_B and the rail stood still.

   - One dfrtn_1 alone, driven with the pin waveforms of that run (CLK, D, RESET_B and the rail), held its state, as the plain cell and as the extracted one.
   - The same deck with ngspice's Sparse solver in place of KLU upset a count flip-flop 50 ns after the same edge instead, and CODE read 3.
   - CLK reaches all 19 clock pins on one net with 1.2 ns from 20 to 80 %, within the 1.5 ns for which the cells are characterised.

   The upsets are therefore numerical, in the solve of the whole circuit, on storage nodes that the plain cells hold by gate capacitance alone, and not a race in the circuit or the logic. The benches now simulate the standard cells from their extracted layouts, with junction areas and wiring capacitance, which ``make logic`` extracts into ``build/stdcells.spice`` for every cell of the synthesised netlist. The same 16 us with those cells read 0 on every idle clock, and ``signoff sim signoff/ragtrack.toml track --corner CORNER --samples 0`` read bad_steps 0 and idle_code_max 0 at tt, ss_cold, ss_hot and ff_hot (the runs of the budget table below).

Test visits of one falling edge
   The first runs of the logic bench (``tests/rtl/tb_ragtrack.sv`` on the RTL in Icarus) expected the count to leave test at FCODE clamped, and five random test visits in the three seeds left it one step lower (200 after FCODE 0xD1, for example). TEST is sampled for the hold, so the first falling edge in test still steps from FCODE clamped, by the decision with the inputs shorted, and the count holds only from the second edge. A visit over one falling edge therefore leaves the count one step from FCODE clamped. The power bench relies on that step (16 to 24 uA), so the logic was left as it is. The bench now expects the step after a visit of one edge, with the test decision set both ways, and every directed exit holds TEST over four falling edges.

OVR in the low half below full scale
   At 247.9 mA the count bobbles between 0xF0 and 0xF8 and CODE holds 0xF0. When the count steps up to 0xF8, DOUT still holds the decision that moved it, so OVR is high for that low half and falls with the next decision. This is OVR as defined (the count at 0xF8 and the comparator asking for more). The bench's first check, which wanted OVR low all through at 248 mA, was wrong. A host that samples OVR after the falling edge sees it on every other clock there, while CODE reads 0xF0. The bench now holds OVR to its definition in both halves of every clock.

Routed logic in the benches
   The track, trim and power benches simulate the logic as the stock OpenROAD flow routed it. ``make logic`` runs ``flow/run.sh`` into ``build/flow`` and converts the flow's final netlist, which holds the clock tree (three clkbuf_8 and a small inverter as a dummy load), a buffer on every input but CLK, the drivers that repair_design put on the DAC gate lines, one hold buffer (dlygate4sd3_1) and the tie cell, and it extracts every cell that the netlist uses. The final netlist leaves out the 31 tap and 265 fill cells. Their SPICE in the kit holds no device, and the wells that they tie are the body pins that the netlist already puts on the rails, so the netlist without them holds every transistor that is drawn. The platform fills with fill cells alone, so no decap cell is placed. A decap cell has transistors, so the converter reads the final DEF and stops when the layout places a cell with devices that the netlist leaves out.

   ``signoff sim signoff/ragtrack.toml flow``, run on the flow's own synthesis with every port buffered, read no routing or DRC violation (detailed router, antenna check and the platform's KLayout deck), a worst setup slack of 97.12 ns (C1 against its 100 ns after the falling edge, slow corner) and a worst hold slack of 0.0998 ns (removal of the synchronised reset at the count flip-flops, fast corner), in 258 s of CPU on one thread, and 218 s in a second run on the final constraints, whose changes were comments alone. The flow repairs hold to a margin of 0.1 ns, so the last figure sits at that margin. ``make logic`` ran the same flow in 269 s and wrote the same netlist, and CI runs it twice, once in ``make build`` and once in the bench.

   DEC now drives one buf_1 port buffer, and the searches of the trim and track benches load DEC with that cell in place of the clkinv_1 that stood for the synthesised logic. A test holds them to the routed netlist.

Delay cells on the ports
   The first run of the flow put a clkdlybuf4s15_1 (8 transistors) on 27 of the 30 ports other than CLK, because buffer_ports picks its own cell when none is named. The flow now names buf_1 (4 transistors), and repair_design sizes up the buffers that drive the DAC gates (buf_12 on C4, buf_4 and buf_2 on the others).

Larger logic from the flow's synthesis
   The flow's synthesis maps the logic to more transistors than ``scripts/synth.tcl`` (plain abc), which gave 91 cells and 1143 transistors in the kit's SPICE. Synthesis alone in the flow gave 1497 with its default speed script, 1662 with the area script, 1468 with the area script and ``SYNTH_ARGS = -noabc`` (no generic abc pass), and 1366 with the speed script and ``-noabc``, which is kept. Naming the 1 us period to abc in ps in place of the SDC's 1000 did not change the mapping. The routed block then holds 143 cells and 1584 transistors with 6236 wiring capacitors, against 91 cells, 1141 transistors and 4771 capacitors on the extracted cells of the Yosys netlist (counted from ``build/ragtrack_ctrl.spice`` and ``build/stdcells.spice`` before and after). The buffers, the clock tree and the hold buffer add 246 of them. The logic's transistors take most of an iteration of the track bench (the run time entry below), so its run time grew. ``make track`` on the routed logic read trim code 31, idle_code_max 0, bad_steps 0, settle_clocks 34 and error_lsb 0.75, as before, and took 1081 s of CPU, 27 s and 7,934 iterations for the search and 1029 s and 59,616 iterations for the ramp and the step, while other simulations shared the machine. The last run of the same bench on the Yosys netlist took 811 s, 26 s and 7,975 iterations, and 766 s and 52,167 iterations (the budget table below). An iteration of the step now costs about 17 ms against 15 ms. ``signoff sim signoff/ragtrack.toml power --corner tt --samples 0`` read 114.69 uW in 162 s of CPU, against 114.08 uW in the CI run that the README names.

   The flow now takes the netlist of ``scripts/synth.tcl`` (the flow's SYNTH_NETLIST_FILES, written by ``flow/run.sh`` into the flow's own folder), and only the inputs get port buffers. The outputs meet the loads that the constraints give, and repair_design still sizes the drivers of the DAC gates (buf_12 on C4, buf_2 and mux2_4 on others). ``bash flow/run.sh`` into a scratch folder then routed 115 cells and 1360 transistors with no violation, a worst setup slack of 96.88 ns and a worst hold slack of 0.1041 ns, in 323 s of CPU while other simulations shared the machine. A scratch run with no port buffer at all held 103 cells and 1312 transistors, but then DEC drives several gates, where the searches of the trim and track benches hold one cell on DEC for the logic.

Flow steps out of order under a parallel make
   The first ``.ci/run`` with ``make -j 3 build`` (commit a728d59) stopped in the flow, whose make found no rule for ``2_1_floorplan.sdc`` while it ran the synthesis step. The parent make's job server reached the flow's own make through MAKEFLAGS, and the flow's steps are not written to run side by side. ``flow/run.sh`` now clears MAKEFLAGS and runs the flow with ``-j 1``, and the next ``.ci/run`` (commit d3e189c) built the tables, the flow and the layout side by side.

Layout
------

The core is drawn by ``layout/cmp_core.py``, which ``make layout`` runs to write ``build/gds/cmp_core.gds``. The script reads every device's nets, width, length and finger count from ``cells/cmp_core.spice``, and it stops if a device of the netlist is not drawn or a drawn one is not in the netlist. Every finger is a column of diffusion under a horizontal gate strip, so the fingers of a row share one strip, and their source and drain contacts face the channels above and below. A met1 drop runs from each contact to its met2 track (0.5 um pitch), met3 risers in a band beside each column of blocks join the tracks of one net, and met4 tracks across the two bands join the nets that the trim block shares with the others. ``make layout_image`` renders ``doc/cmp_core_layout.png``.

- The trim block stands on the left, drawn mirrored, so that its riser band meets the band of the other blocks in the middle. The preamp with its loads stands top right and the latch and logic below it, on one band.
- The 64 trim units, the half-step unit and the 17 reference units fill two rows of 41 slots at a 2 um pitch, the lower row half a pitch along, so that the drains of both rows drop into one channel without meeting. A slot and its point image through the array's centre hold one group, so every group of two or more units has its centroid at the centre. The odd units of the reference and of group 0 share the centre column, and the half-step unit and a dummy take the two ends. Dummy columns close each row and a dummy row lies above and below, one ring of dummies.
- The cascodes stand in a row above and a row below the array, in fingers of up to 17 um. The steering switches and the NMOS of the trim inverters share the row under the lower cascodes, the OUTP and OUTN switches mirrored about their middle. The inverters' PMOS stand in a well row under the switches' output channel, so TRIM and TRIMB never leave the trim block.
- The two MIM capacitors lie in a column over the trim array. Their bottom plate is one met3 plate on VSS, held from below by via2 onto the units' ground tracks beside the capacitors, and their top plates are strapped on met4 to the OUTP and OUTN risers.
- The preamp input pair is one row in the order ABBAABBA, in fingers of 6 um, with a dummy at each end. The tail and its reference share one row, with the reference fingers placed symmetrically and two dummies at each end. Each load resistor is four 16 um segments of res_high_po in the order ABBAABBA between two dummy segments, joined in series in metal, so that both loads have their centroid at the middle.
- The StrongARM inputs are drawn ABBAABBA, and each cross-coupled pair ABBA in a row of its own, with dummies. The SR latch and the inverters are drawn as mirror images about the row's centre.
- Every NMOS block sits in a p-tap ring and the PMOS in an n-tap ring inside their well. Each ring carries met1 with contacts at the cut pitch on every side, open only where a drop crosses it, and the block's supply tracks run on to both of its sides and tie it there. The tapped channels carry a p-tap strip under every ground track, stitched to it where its drops land and at places mirrored about the block's axis.
- Supply rails of 3.2 um on met5 lie over every block, held by via stacks on the block's 1.2 um supply riser. The ground rails, and the trim block's VDD rail over its well, also stack down to the far side of their ring. The logic's ground (its rail, riser and ring) meets the analog ground of the trim array, the preamp and the capacitors only at the VSS port, through a met4 link on the logic's far side.

The wiring of the two halves is mirrored. The script takes the matched device pairs from the netlist and gives the two nets of each pair (OUTP and OUTN, INN and INP, X1 and X2, Q1 and Q2, and the SR latch's pairs) adjacent tracks of one length in every channel and riser band, side A always on the same side. The preamp outputs and the latch's nets get a VSS or VDD track on each side, OUTP and OUTN share their channel with LTAIL alone, and Q1 and Q2 never run beside them. A rail covers both tracks of a pair or neither, and no rail runs over the capacitors. The layout fault (Xright5 wired to OUTN) is caught by LVS.

.. list-table:: Drawn core, from ``signoff run signoff/cmp_core.toml`` in the CI run of commit e2705c6
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - Area of the bounding box
     - 19722 um2 (221.9 by 88.9 um), 56 % of the first drawing's 35092 um2
     - check lvs, project row cmp_core_area
   * - Wiring capacitance, C only
     - 1801 fF, against 2158 fF
     - check pex
   * - Transistors in the extracted netlist
     - 321, of which 103 are dummies with every terminal on one net
     - the same extracted netlist
   * - Decision time at 1 mV overdrive
     - 31.35 ns worst to DEC's crossing, against 32.49 ns
     - ss_hot, drop 0 V (15.47 ns best)
   * - Antenna violations
     - 0 (2 on the first drawing, 561.6 against 400)
     - ``make antenna``

The matched nets carry this wiring capacitance (``python3 layout/net_capacitance.py NETLIST OUTP:OUTN INP:INN X1:X2 Q1:Q2``). Before is the extraction of commit 4918752's layout by ``signoff run signoff/cmp_core.toml --only lvs,pex`` on this machine, after is the extraction of the CI run above.

.. list-table::
   :header-rows: 1

   * - Pair
     - Before
     - After
   * - OUTP and OUTN
     - 193.80 and 192.99 fF (+0.42 %)
     - 172.49 and 172.41 fF (+0.05 %)
   * - INP and INN
     - 14.22 and 14.14 fF (+0.54 %)
     - 15.42 and 15.35 fF (+0.47 %)
   * - X1 and X2
     - 54.52 and 54.53 fF (-0.02 %)
     - 52.02 and 52.05 fF (-0.06 %)
   * - Q1 and Q2
     - 97.18 and 97.05 fF (+0.14 %)
     - 87.70 and 87.53 fF (+0.18 %)

We read the drawing in KLayout crops of the far side of the trim ring, the tap strips and their stitches, the capacitors' rim and straps, and the ring split of the logic block, where the drops cross the rings. On the extraction we read Q1, Q2, SETN, RESETN, DEC, OUTP and OUTN at ss, 1.62 V and 125 C with 1 mV of overdrive (a scratch copy of the decide run of the CI run of commit e2705c6, with those nodes saved). On the rising edge at 3 us both StrongARM outputs fall together and Q2 dips to 0.81 V before it returns. SETN falls 28.5 ns after the clock crosses half the supply, DEC crosses once 29.5 ns after it, and RESETN dips by 40 mV as SETN falls. When the clock falls, Q2 overshoots to 1.89 V as Q1 is precharged and settles within 10 ns, in the half of the clock where the SR latch holds. OUTP and OUTN stand still before each rising edge, 7.46 and -4.82 mV apart, and dip together by about 0.1 V as the latch fires. At ff, 1.98 V and 125 C (the same scratch copy of that corner's run), X1 and X2 rise to 2.44 V for about a nanosecond after each rising clock edge, as the clock couples through the precharge devices before the tail pulls them down, and Q1 or Q2 rises to 2.24 V for about 5 ns after the falling edge. The schematic core does the same, to 2.68 V and 2.25 V, so the layout did not cause it. signoff does not check the voltages across devices, and these peaks were left as they are.

The C-only extraction shows nothing of the supply network, so we extracted both drawings (the layouts of commits 4918752 and e2705c6) once more with resistance (``parasitics = "rc"`` in a scratch configuration that was not kept) and solved their resistor networks alone in ngspice, with the VSS port at 0 V. A current of 1 mA into the source of the StrongARM's tail switch raised the sources of the preamp's tail by 6.39 mV on the first drawing and by 1.6 uV now. The resistance from a tail finger's source to the port reads 256 ohm before and 245 ohm now, nearly all of it in the finger's own contacts and li. A decide run on the resistive extraction (52,964 resistors) had not finished after 30 minutes and was stopped.

The entries below, down to the inverters at the NMOS pitch, were met on the drawing above. Their rule names and counts come from ``signoff run signoff/cmp_core.toml --only drc,lvs,pex`` on the script as it stood at each step, and their capacitances from ``layout/net_capacitance.py`` on the extraction of that run. The rest were met on the first drawing, whose trim array was one row of 81 slots.

Antenna on the trim lines
   Magic's antenna check of the first drawing (``make antenna``) reported a ratio of 561.6 against 400 on met2 at the gates of Xright0 and Xleft0. TRIMB0 and TRIM0 ran 195 um on met2 from the trim inverters in the logic block, and met the inverters' drains only on met3. One run of Magic's check found Xright0 alone, because Magic checks a net once, from its first gate in the extraction, with only the gates that join it at or below the metal under check. The project's check therefore runs once for each metal with the layers above it cut away. The inverters now stand beside the switches, and the check finds no violation.

Dummies on the units' gate strip
   The first two-dimensional array closed each unit row with dummies on the units' gate strip and put the dummy of the 82nd slot beside the centre. LVS counted 56 NMOS against 55 (``signoff run signoff/cmp_core.toml --only drc,lvs``), because a dummy with its gate on ITRIM and its drain and source on VSS is not one that LVS drops. The dummies now have strips of their own with their gates on VSS, the units' gate pad stands between them and the units, and the odd slot went to the end of a row, where its dummy joins the end dummies.

Via2 on the shield risers
   Every ground riser took three via2 on each ground track, where only the supply riser is wide enough, so 252 via2 stood off the 0.4 um shield risers (KLayout m3.4_a, same command). Only the 1.2 um supply riser takes three.

Via2 under the capacitors
   The via2 that hold the bottom plate to the ground tracks first stood under the top plates (Magic capm.8, 157 places). The bottom plate now runs on towards the band, and the via2 stand there.

Global tracks across a capacitor strap
   With the met4 tracks across the bands moved beside the preamp's tail, LVS found VSS and ITAIL shorted. Those tracks crossed the lower capacitor's met4 strap in the trim band. They are now placed clear of both straps. Placed first at the top of the preamp, they left no room there for the analog ground rail, which must stay above the capacitors, so they start 8 um below the preamp's top.

A rail over one capacitor
   The first analog ground rail on met5 crossed the upper capacitor's top plate and not the lower's, and OUTP carried 173.73 fF against 180.27 fF on OUTN (3.6 %, ``layout/net_capacitance.py`` on the extraction). No rail runs over the capacitors now, and a rail's edges keep off every pair of matched tracks. OUTP and OUTN then carried 172.45 and 172.38 fF.

A tap strip beside one half of a pair
   A tapped channel first held one strip, under the ground track nearest its middle, which in the latch's channel of VSS, X1, X2 and VSS is the track beside X1. Its stitches were placed from the ring's left side. X1 carried 51.34 fF against 51.07 fF on X2 (0.54 %). Every ground track of a tapped channel now has a strip, stitched at places mirrored about the block's axis, and X1 and X2 carried 52.02 and 52.05 fF.

Via stacks on the far side of a ring
   A stack down to the ring on the far side of the trim block stood 0.12 um from the end of a ground track (KLayout m2.2), and once moved onto that track it stood 50 nm off the track's tie, where two via1 overlapped (KLayout via.1a_b). A stack now lands exactly on a track of its own net within the rail's width, or keeps 0.49 um from every track.

Supply risers side by side
   At a riser pitch of 0.8 um the 1.4 um supply risers of VSS and VDD stood 0.2 um apart (the script's check of the met3 risers). They are now 1.2 um wide, two slots each.

Off-grid stitches and stacks
   The trim block's VDD rail took the middle of its well ring, and the tap stitches the mirror images of their places about the block's axis, and both fell off the 5 nm grid (KLayout x.1b, 4 stacks and 112 stitches). The rail's y and the axis are now rounded to the grid.

Inverters at the NMOS pitch
   The trim inverters' PMOS were first placed at the pitch of their narrower NMOS, and their gate pads met the next PMOS (Magic poly.11, li.c2 and licon.9). The PMOS now set the pitch.

Latch-up distance in the trim array
   With guard rings alone, Magic's full rules found 234 n-diffusions farther than 15 um from a p-tap (LU.2), all in the trim array, which is 255 um wide and 42 um tall (``signoff run signoff/cmp_core.toml --only drc,lvs``). P-tap strips now cross the three channels of the trim array and the channels of the preamp and the latch inputs, joined to the rings at both ends. The met1 drops pass over them.

Implant spacing under the dummy row
   A 0.6 um gap between the dummy row and the trim units left 0.35 um between their nsdm, against the 0.38 um of KLayout's deck (nsdm.1, same run). The gap is now 0.8 um.

Drops of one net side by side
   A source drop of the preamp pair and a drain drop of the tail landed on the TAIL track 0.27 um apart, which broke the met1 and via spacing in both decks (m1.2 and via.2, same run). Drops of one net that land closer than a line and a space now share one via and are bridged in met1.

Open nets in the first extraction
   The first LVS found every global net of the lower row open, because the block risers had no via2 onto the global channel, and found the second contact of every dummy floating, because the script drew one drop where a dummy has two with the same net and direction (``signoff run signoff/cmp_core.toml --only lvs``). Both were mended in the script.

Unequal wiring on the preamp outputs
   OUTP carried 25 fF more wiring than OUTN (206 against 180 fF, about 3 % of the 800 fF MIM capacitor), from the different lengths of their tracks in the trim array and the global channel. With the mirrored wiring they carry 193.8 and 193.0 fF.

Facing gate pads
   With the pads of mirrored devices facing each other 1.35 um apart, their npc areas stood 0.21 um apart, and KLayout's deck flagged 12 such places (npc.2, 0.27 um). Facing pads now stand 1.41 um apart.

Longer drops on one side of a pair
   With the two nets of a pair in adjacent tracks, the drops of side B were one track pitch longer, and OUTN carried 4.8 fF more than OUTP (231.4 against 226.6 fF, before the folded trim rows). Both drops and both risers of a shielded pair now reach the farther of its two tracks.

Track ends
   Tracks started at the riser band and ended at their last drop, so drops in the right half missed tracks that their twins in the left half crossed, and Q2 carried 0.5 fF less to VSS than Q1. Tracks that reach the riser band now run to the channel's far end.

Folded trim cascodes and switches
   The first drawing gave each trim unit its own cascode finger and two switch fingers, and the extraction held 488 transistors, each evaluated at every iteration of the trim, decide, noise and track benches. A cascode's or a switch's mismatch does not move the current of the l = 8 um unit below it, so each group's cascode is now a few fingers of up to 16 um at the same width per unit (2 um), and each switch one finger of 0.5 um per unit. The extraction holds 307 transistors. On the schematic the trim bench read the same offsets within 0.005 mV on tt samples 1 and 2 before and after the change (``signoff sim signoff/ragtrack.toml trim --corner tt --samples 2 -j 2``).

Benches
-------

Comparisons in ngspice's control language
   The first DAC step deck set the half-LSB pins of its settled operating points with ``$code >= 16``, and ngspice's control language reads ``<`` and ``>`` as file redirection, so the pins took wrong levels there. The deck now compares with ``ge`` and ``lt``, and the DAC step script checks the half-LSB pins of the transient against the range of every count that it reads from the pins. This was mended before the bench's first commit.

Supply ramp stopped with a time step too small
   The first track bench fed IREF from an ideal 16 uA source. While the supply ramped, the coarse reference could not yet sink that current, the source drove IREF far above the rail, and ngspice stopped near 2.6 us (VDD about 0.46 V) with a time step too small (``signoff sim signoff/ragtrack.toml track --corner tt``, and scratch batch runs of its deck). A PMOS mirror from the rail as the source cured it but read the DAC gain as -0.42 % in the same command, its own VSD error. The bench source is now the ideal current with a PMOS clamp to the rail, which is off in normal operation, and the gain reads +0.045 % at tt in the CI run that the README names.

Run time of the trim bench
   With both DAC arrays switched off in the trim bench, a one-clock decision took 2.3 s, against 0.8 s with the reference cells alone (timed scratch transients of the trim deck at tt). The trim bench now holds the reference cells of both DACs and no array.

Command benches without the kit's compatibility mode
   libngspice does not read the start-up file that signoff names in SPICE_USERINIT_DIR, so the first trim and track runs ran without ngbehavior=hsa and one thread a run. The same seed then gave another mismatch draw (trim code 31 for tt sample 1 in the first whole ``signoff run``, against 30 when that sample's deck was rerun with the start-up file). The session now sources that start-up file before it loads a deck.

Track bench past its time-out
   In the first CI run the track bench at ff_hot had not finished after 20 minutes while eight runs shared eight cores, so the settle and settled_error rows had no value there. Its time-out is now 45 minutes. The run time itself is recorded under the budgets below.

Idle code glitch at ss_cold
   In both CI runs the track bench read CODE as 13 on one idle clock before the step at ss_cold, with the count at 0. A scratch rerun of that deck showed the slave node of one CODE flip-flop (a sky130_fd_sc_hd__dfrtn_1) turning high at a rising clock edge and back at the next falling edge, with D low, its master holding and RESET_B high. The cause was numerical and is described under the logic above, with its fix.

No pause inside a transient
   ngspice's stop and resume did not stop a transient that libngspice runs, so each bisection step is a transient of its own from a fresh operating point. A condition on time does pause it: ``stop when time > T`` halts the run after its first point past T, and ``resume`` carries on. A toy RC deck gave equal values at its settled points with and without three such pauses. The condition must be cleared (``delete all``) before the next one is set, or the run halts again at once.

Trim pins held at 1.8 V
   The first trim bench set TRIM and TEST once, at 1.8 V, and then changed only the supply, for the points at 1.62 and 1.98 V and for the temperature points at the ss_cold and ff_hot supplies. The set TRIM pins then sat 0.18 V above or below the rail, while the other side's steering switches took their gates from the core's own inverters at the rail. On tt sample 1 with the cells of attempt 3 above, a scratch session of that bench read +0.0195 mV at 1.62 V after its 1.8 V search, and -0.045 mV with the pins at 1.62 V. Every 1.62 V, 1.98 V and corner-supply figure of the earlier trim runs carries this error, attempts 1 to 3 included. The bench now drives every pin from the present supply.

Decisions inside one transient
   The first trim bench ran every decision as a transient of its own from a fresh operating point, and each bisection decided its two ends twice. On tt sample 1 with the cells of attempt 3, a scratch run of it took 90 transients and 165,121 Newton iterations, 170 s of one core next to other jobs. Timed scratch transients of its deck gave this profile: an operating point takes 400 to 900 iterations of dynamic gmin stepping, and a clock about 1,000 iterations, most of them within 25 ns of either clock edge, so the number of decisions sets the run time.

   The sense, TEST and TRIM sources are now external sources of the session. Inside one transient the bench reads DEC 450 ns after each rising edge, hands the decision to the search or approximation in hand, and moves the inputs of the next clock 550 ns after the edge, with the latch in reset. Every decision is checked against DEC at 0.9 of its clock, so one that was not final when read fails the run, as a read at 200 ns did on a scratch latch with 16/4 cross-coupled pairs. Each offset is a successive approximation to 5 uV in a window placed from earlier results, and a flip at a window's end reruns it in a window four times as wide, from a new operating point. The bench selects KLU, which took 0.6 to 0.9 of the sparse solver's time an iteration on this deck in back-to-back scratch runs, with the same decisions. An offset read in a running clock sits about 5 uV above the first decision after an operating point (tt sample 1, 1.8 V, a staircase of 2.5 uV steps), which is within the resolution. The deck loads DEC with the first cell that DEC drives in the logic (now the routed logic's buf_1 port buffer), taken from ``build/stdcells.spice`` in place of the kit's plain cell, and fails when that file has not been built.

   A sample on the schematic now takes 5 or 6 transients, 49 to 57 decisions and 53,000 to 71,000 iterations, 39 to 80 s of one core in the runs of attempt 6 above (two samples at a time, with other jobs on the machine), against 90 transients and 165,121 iterations before. With the cells of attempt 4 it took 30 to 33 s a sample on tt samples 1 and 2 while the machine was quieter (``signoff sim signoff/ragtrack.toml trim --corner tt --samples 2 -j 2``).

Trim bench on the extracted core
   The first extracted cmp_core held 488 transistors, 102 of them dummies with every terminal on one net, and 697 capacitors, against 139 instances in the schematic. An iteration of the trim deck then cost 4 to 4.4 ms instead of about 1 ms. With the layout in ``signoff/ragtrack.toml``, ``signoff sim signoff/ragtrack.toml trim --corner ff_hot --samples 20 -j 2`` stopped samples 1 to 6 at the bench's time-out of 5 minutes, and scratch runs without a time-out took 270 s (tt sample 1, 61,362 iterations) and 382 s (ff_hot sample 1, 93,996 iterations in 9 transients, since its offsets fell outside their windows).

   Four changes bring a sample on the drawn core to about a third of that. Each was run as ``signoff sim signoff/ragtrack.toml trim --corner tt --samples 2 -j 2`` with other jobs on the machine, so the iteration counts compare better than the seconds.

   - The offsets at -40 C and 125 C are found to 20 uV and those at codes 0 and 63 to 40 uV, against limits of 1 mV (stretch) and 10 mV. The offsets at 27 C keep 5 uV. Tt sample 1 took 45 decisions and 51,124 iterations instead of 55 and 61,362.
   - The command benches leave out the transistors whose four terminals share one net (101 dummies). Such a device carries no current and no charge, and LVS drops it too. An iteration cost about 12 % less. The kit hands out its mismatch draws in the order of the instances, so a sample number then names another die than in a plain deck of the same cells, and the samples stay equally distributed.
   - The folded trim cascodes and switches (the layout above) take the extraction to 307 transistors, 206 of them simulated. An iteration cost about 1.45 ms with other jobs running, against 3.2 to 3.7 ms.
   - With the mirrored wiring the offsets at 1.62 and 1.98 V lie within about 25 uV of the one at 1.8 V, so their windows are now 40 and 20 uV. A sample then takes 37 to 39 decisions in 5 transients and 43,000 to 46,000 iterations, 38 to 63 s of one core (tt and ff_hot, samples 1 and 2).

   ngspice's bypass, which skips the model of a device whose terminals moved less than the tolerances, cut the load time of a ten-clock scratch transient of the trim deck from 16.0 to 10.7 s at equal iteration counts, and tt samples 1 and 2 read the same offsets to the last digit. On ff_hot sample 1, however, the search with bypass ended on code 32, where the trimmed offset was -1.78 mV, against code 27 and -0.0125 mV without it. A decision of the search had gone the wrong way, so the bench does not use bypass.

   The resolutions were then fitted to each row's margin, and the windows to the spread of the guesses. The offsets at 27 C are now found to 10 uV (against 0.3 mV), those at -40 C and 125 C to 40 uV (against 1 mV, stretch) and those at codes 0 and 63 to 160 uV (against a span of at least 10 mV, which the CI runs met with 11.09 mV or more). Each window was chosen by replaying the successive approximations on the offsets that the 60 samples of the CI run of commit a5961e2 printed, counting for each widened window its extra decisions and about 0.7 of a decision for its new operating point. A sample then needs about 29 decisions in place of 38. ``signoff sim signoff/ragtrack.toml trim --corner tt --samples 2 -j 2`` took 28 decisions in 5 transients and 33,718 and 33,798 iterations (43,228 before on sample 1), 59 and 55 s of one core with little else running, and read trim codes 27 and 31 as before.

Run time of the track bench
   Timed scratch transients of the track deck at tt, with the extracted cells and ngspice's ``rusage all``, gave this profile:

   - The circuit has 7829 equations. The device load takes about 75 % of a run and the linear solves under 5 %. An iteration took 10.6 ms, 7.5 ms with the kit's plain cells and 1.7 ms with the logic replaced by two inverters, so the logic's 1143 transistors and the 4771 wiring capacitors of its cells take about 85 % of the load.
   - Nearly all time points lie within a few ns of a clock edge. The rising edge of a trim decision took 252 points at 3.7 Newton iterations each, and 30 % of the points were rejected. The rail rings near 5 GHz after every edge (2 nH against the chip's own rail capacitance) and half of those points follow that ringing: the same edge took 129 points with the rail fed through 0.2 ohm alone, and 142 with 100 pF and 4.5 ohm in series across the rail.
   - In the final runs of the budget table below, a trim decision cost 24 to 32 s and a clock of the step 13 to 20 s.

   The bench also repeated work that told nothing. Each of the six trim decisions ran 1.1 us, through a falling edge after the decision. The DAC gain, a DC figure, took a 3 us transient (91 s at tt), where an operating point gives the same current to five digits in 3.6 s. The clock ran through the 10 us ramp while the logic was held in reset, 45 clocks followed the step although the code held its band from clock 34, and every transient printed its initial solution of about 8000 lines into the session log.

   Each trim decision now ends 20 ns after DOUT is read in the high half of the first clock, the gain comes from an operating point, and the clock starts 0.1 us after the ramp. The step transient pauses after each reading from the fifth on and ends once the settling count has its hold of five clocks (38 clocks after the step at every corner), or after 45. The option noinit keeps the initial solution out of the log. A run still takes 774 to 1077 s (the budget table below), 144 to 189 s for the trim and 604 to 870 s for the ramp and the step, against 400 s. The same command at ss_cold took 998 s earlier, when the machine was busier, so these counts move by about a quarter with the load. The budget is therefore missed. A damped decoupling capacitor on the rail was expected to cut the points of every edge by about 40 % (the 142 points above).

   Two cuts followed, each measured on its own with ``/usr/bin/time`` on ``signoff sim signoff/ragtrack.toml track --corner tt --samples 0`` (the table under the budgets below). The trim search now runs first, in a session of its own on the analog blocks alone (the next entry), and takes 12 to 15 s in place of 165 s. The top level holds a decoupling block on its rail, 100 pF of NMOS gate in series with 4.5 ohm of poly, which is near sqrt(L/C) for the bench's 2 nH. Both together brought a run at tt from 947 s to 686 and 746 s in two runs, with the same code on every clock.

   The capacitor did not cut every edge. A scratch profile of the step transient with both cuts, paused before every clock edge, counted 52,600 Newton iterations. The ramp takes 1,500 of them. A clock of the climb takes about 1,100, with 88 to 120 accepted points an edge, over a quarter as many rejected and 4.1 iterations a point, and without the capacitor it took the same. The capacitor cut only the edges at which the comparator sits at balance, the trim decisions by a third and the rising edges of the idle clocks by half (125 points against 270). Those and the clocks on which the code bobbles about 144 still cost the most, 700 to 960 iterations a rising edge. Gear integration took more points, itl4=40 changed nothing because the points are rejected for truncation error and not for convergence, bypass=1 ran far slower, and a largest step of 250 ns saved nothing. The wiring capacitors of the standard cells take about 12 % of an iteration (paired scratch transients with and without them), and folding those on the body pins into the rails saved 4 %, too little to carry a rewrite of the extracted netlist. trtol=14 cut the iterations of the first 18 edges by 15 %, but it loosens the error control of every point as reltol would, so it was not taken. What is left is the cost of a tracking clock at reltol=1e-4 with the logic on extracted transistors, and the budget is still missed.

   CPU seconds of the same run moved by a fifth with the load of the host, so the bench now prints the Newton iterations of the search and of the step beside their CPU time.

Mismatch draw of the track bench's search
   A search on the trim bench's deck, which holds the reference cells of the DACs and no arrays, would trim another comparator than the one that tracks. ngspice draws the mismatch of each kit device as it expands the netlist, in order, so a device added or left out ahead of cmp_core moves the draw of every later one. With mismatch on (tt, seed 3, scratch sessions), all 158 devices of bias, inmux and cmp_core drew other threshold shifts in that deck than in the whole circuit, and with seeds 1 and 2 the whole circuit's search found codes 31 and 30 where that deck found 31 and 28. The search deck of the track bench therefore holds bias, both whole DACs, inmux and cmp_core in the order of the top level, with the logic's first cell on DEC, behind the bench's 0.2 ohm and 2 nH. VS and VL sit at the trim bench's 1.65 V rather than at the rail, which the pass gates keep off the comparator in test mode. Each of those devices drew the shift it has in the whole circuit, the searches found 31 and 30, and a test holds the deck to the order of ``cells/ragtrack.spice``. The decoupling block sits last in the top level, so that every other block keeps its draw.

Power bench
   The power bench ramped the supply and tracked from reset to the 20 mA point before it averaged ten clocks, and its print step of 5 ns capped the time step at 5 ns (632 s for 45 us in the review's CI run). It now starts from an operating point with the supply up. RST_N is released before the first edge, and TEST is high for half a clock around the third falling edge, which steps the count from FCODE (16 uA) to 24. From the fourth rising edge on every decision and step belongs to the 16/24 uA bobble, and the average covers one period of it, two clocks from 3.85 to 5.85 us. TEST is low at every rising edge, so no decision is taken with the inputs shorted, and the time step is capped at 50 ns.

Kit cells in a plain deck
   signoff replaces a deck's own copies of kit cells with the kit's plain SPICE, so the power deck runs the logic on plain cells although it includes ``build/stdcells.spice``. This was seen in the deck and cell files that ``signoff sim`` wrote for a copy of the power bench. The deck that ``signoff sim signoff/ragtrack.toml power --corner tt`` wrote read 111.4 uW in 94 s when it was run in batch ngspice with the extracted cells in place of the kit's, against 110.7 uW on the plain cells (budget table below). The command benches include the library themselves and are not affected. The power bench is now a command bench (``scripts/power.py``) that puts the same deck behind the corner's header and includes the extracted cells itself, and it read 113.02 uW at tt in the CI run that the README names.

Track run stopped after five clocks in the band
   The step transient paused after each reading and ended once the code had held its band for five clocks, so the runs ended at clock 38 or 39, before the settling row's own 40 clocks. A code that left the band after its hold (152, 160, 152, 136, 144) would have passed with no bad step. Every run now reads exactly 45 clocks after the step, and the settling count, the settled error, the bad steps and the model comparison are taken over all of them. ``tests/test_track.py`` holds that excursion and the 45 readings.

Bad steps read on CODE
   CODE is the lower of the last two counts, so a count that should go from 152 to 144 but goes to 160 reads 144, 144, 152, 144 on CODE and shows no bad step. The bench now rebuilds the count from the DAC switch gates (8 C + F, saved inside the chip) at every reading. A bad step is a clock on which the count moves by other than 0 or one LSB of its range, holds fine bits from 16 up, or on which CODE is not the lower of the last two counts. In the run at tt of commit 0c2d027 the count led CODE by one step on every clock of the climb and bobbled 144, 152 from clock 34, with no bad step.

Power taken without tracking
   The power bench printed DOUT at two readings and CODE4 at the end, and nothing judged them, so a run with DEC stuck or the count away from the load's point gave a power figure all the same. The deck now reads DOUT and the DAC current (the drop over the 1 kohm replica) at 0.9 of both clocks of the averaging window, and the bench fails unless the DACs sink 16 and 24 uA there, one on each clock, with DOUT high at 16 uA and low at 24 uA. ``signoff sim signoff/ragtrack.toml power --corner tt`` at commit 0c2d027 read 24.02 uA with DOUT at 0 V and 15.96 uA with DOUT at 1.796 V, and 114.54 uW.

Resistor noise share accepting zero
   The noise bench guards against ngspice dropping the poly loads' noise (R9 of the review) by their share of the output noise, but it accepted a share of zero. ``signoff sim signoff/ragtrack.toml noise`` at commit c8d1410 read shares of 4.68 % at tt, 3.29 % at ss_cold, 4.89 % at ss_hot and 6.60 % at ff_hot, so the bench now fails below 1 %.


Trimmed offset over the input common mode
   Every offset row is measured with the inputs at the 150 mA point, 0.15 V below VDD, while tracking puts them within 16 mV of VDD in the fine range and 0.25 V below it at full scale. ``make common_mode`` (``signoff sim signoff/ragtrack.toml common_mode --corner tt --samples 20 -j 3`` with the bench of commit 40e7f8f, outside CI) trims each of the 20 mismatch samples at 27 C and 1.8 V, as the trim bench does, and then finds the trimmed offset to 2.5 uV with the inputs 4, 16, 150 and 250 mV below VDD, each from an operating point of its own.

   The offset moved by at most 0.0169 mV from its value at the 150 mA point (sample 6, +0.1209 mV at 4 mV and +0.1378 mV at 150 mV), and by 0.0094 mV or less on 15 of the 20 samples. The move has the same sign on most samples, lower near VDD and higher at full scale, by about 0.1 mV over the 0.25 V. Samples 1 to 6 were run again with the resolution set to 0.625 uV, with the same worst move, 0.0169 mV on sample 6. The worst move is below 0.02 mV, so the offset rows keep the 150 mA point. Against the margin of offset_trimmed_27c in the CI run of commit d3e189c (0.2263 mV against 0.3 mV) it is about a quarter, and the other supplies and corners were not run here.

   With the redrawn core, ``make common_mode`` on the bench and layout of commit e2705c6 (outside CI) read a largest move of 0.0206 mV, on sample 11 (+0.1453 mV at 4 mV against +0.1247 mV at 150 mV), above the 0.02 mV that this entry used before. What the offset rows need is the worst offset over the samples, and its magnitude moved from 0.1734 mV at 150 mV (sample 12) to 0.1791 mV at 4 and 16 mV and 0.1828 mV at 250 mV (sample 1), by at most 0.0094 mV. These samples are other dies than those above, because the kit hands out its mismatch draws in the order of the extracted instances. That is under a tenth of the margin, 0.0127 mV at tt and 0.0106 mV against the worst figure of offset_trimmed_27c in the CI run of that commit (0.1938 mV), so the offset rows keep the 150 mA point. The other supplies and corners were not run.

Mismatch samples of the settled error
   The two samples of settled_error_mismatch ran the whole step, about 900 s each, for a figure that only needs the settled band. They now enter tracking from test mode: TEST holds the count at FCODE 136 until it falls in the high half of the clock after the load step, and the bench reads 12 clocks after that. Each sample keeps its own trim search at 27 C and 1.8 V and its supply ramp, and co-simulates the logic. ``signoff sim signoff/ragtrack.toml track --corner ss_hot --samples 2 -j 3`` at commit 40e7f8f read 136, 144 and then the 144/152 bobble on both samples, with error_lsb 0.75 and no bad step, in 74 and 81 s for the step.


Co-simulated logic
   About 85 % of a track iteration went to the logic's transistors (the track bench's entry above). ``scripts/cosim_netlist.py`` splits the routed netlist at its port cells, found by their nets: the only driver of each bit of C and F (a clkinv_1, two buf_2, a buf_12 and four mux2 cells) and the buffer that takes DEC stay on extracted transistors, and the other 106 cells run in Icarus behind ngspice's d_cosim, with one input vector of 17 bits and one output vector of 23. So no bridge drives a DAC gate or loads the latch. These problems were met on the way:

   - d_cosim holds its outputs at 0 in an operating point, and Icarus runs once a process, after which d_cosim silently drives 0. The co-simulated run therefore takes no gain operating point, and at tt the transistor run goes first and the co-simulated one second, each in its own session.
   - At a d_cosim delay of 100 ps the shim reported a time reversal just after reset, because an analog step that passes an output of Icarus back is cut to a third of that delay. At 1 ns the runs are clean.
   - The adc_bridges have no band between their thresholds (both at half the supply), because a slow edge in such a band hands Icarus an x, which the kit's flip-flop primitives can keep.
   - The first CI run of the co-simulated benches (a clean clone of commit 40e7f8f in a folder whose name held capitals) failed at every co-simulated corner and sample. ngspice lowercases the model line, so d_cosim asked Icarus for an image under the lowercased path, which did not exist. Icarus reported "Unable to open input file" on the process's own output, which the session never sees, and d_cosim then reported 0 inputs and outputs. At ss_cold and ss_hot the transient stopped, and at ff_hot the process waited for ever. The netlist now names the image relative to the project root, where every bench starts, the converter refuses a path with a capital letter, and the track bench fails at once when the image is missing. The same co-simulated samples then ran in that clone.

   The track bench at tt of commit ed3d6a2, which still stopped once the code had held its band, read the same code on both logic views on all 38 clocks after the step, in 119 s and 73,424 iterations for the co-simulated step against 558 s and 58,102 iterations on transistors. An iteration cost 1.6 ms against 9.6 ms, and the co-simulated step took 26 % more of them. At ss_hot the co-simulated run of commit e3816dc read settle_clocks 34, error_lsb 0.75, bad_steps 0 and code_diff_lsb 0 on all 45 clocks, in 155 s and 80,010 iterations for the step.


Model
-----

The real-number model (``model/ragtrack.sv``) holds the rail, the load switch and its replica, both DACs bit by bit and the comparator as a threshold with a delay, around the unchanged control logic. ``model/tb_ragtrack.sv`` runs it in Icarus on a piecewise-linear load, clocked and reset at the track bench's times, and prints CODE 0.9 of a clock after each falling edge. The track bench and the linearity bench take the model's parameters from block simulations at their corner, all in the track bench's search deck:

- The trim search runs at 27 C and 1.8 V, so the comparator is the one that tracks.
- At the corner's supply and temperature, with the inputs at the 150 mA point (VDD - 0.15 V), the bench finds the offset at the found code and at the code above to 10 uV. Test mode shorts the inputs, so its flip is placed half that step above the offset, where the half-step unit puts it.
- Three decisions at 1 mV below, above and below the offset give the decision time, the later of DEC's rise and fall.
- Operating points with the DAC switch gates driven from pins and the sense source at the supply give the DAC current at code 0, at the code of each bit alone, with each half-LSB unit alone, and at 144 and 152 with the coarse half-LSB unit, as the logic selects it. Each bit and each half-LSB unit is its current less the current at code 0 with both half-LSB units off.

The track bench then runs the model on its own 0 to 150 mA step, and ``code_diff_lsb`` is the largest difference between the model's code and the transistors' code on every clock from the step to the end of the run, in LSB of the range at that clock. A model two clocks late on the climb reads 2 LSB there. It also runs the model on a ramp from the step time to 248 mA and back to 0, 6200 clocks each way (0.04 uA of sense current a clock), and ``ramp_error_lsb`` is the worst code error on that ramp in LSB of the code's range, which the project row model_linearity holds at 1 LSB. The model's step and ramp take about 1 s in Icarus. The linearity bench (``benches/linearity.py``) runs the model alone over a finer ramp for the datasheet's curve.

The first model bench ran the operating points on the whole circuit with the logic, 59 to 99 s for 11 points, and compared the codes only from the clock at which both runs had settled. In the settled band at 150 uA (144 and 152, 1 LSB apart) that comparison could not exceed its own limit, and a model that settled 30 clocks early would have read 0. The operating points in the search deck read the same DAC currents to 0.1 nA at tt (152.0486 uA at code 152, against 152.049 uA before).

.. list-table:: Block parameters from ``make linearity`` at commit 2b9dd7a, without mismatch
   :header-rows: 1

   * - Corner
     - Offset at trim code 31
     - Test-mode flip
     - Decision time
     - DAC at code 0
     - DAC at 152, transistors and sum of bits
   * - tt
     - +0.175 mV
     - +0.360 mV
     - 10.6 ns
     - 0.0001 uA
     - 152.049 and 152.051 uA
   * - ss_cold
     - +0.155 mV
     - +0.315 mV
     - 15.2 ns
     - 0.0001 uA
     - 152.045 and 152.047 uA
   * - ss_hot
     - +0.235 mV
     - +0.460 mV
     - 27.5 ns
     - 0.0143 uA
     - 152.037 and 152.024 uA
   * - ff_hot
     - +0.205 mV
     - +0.425 mV
     - 14.3 ns
     - 0.0232 uA
     - 152.061 and 152.038 uA

At 125 C the model's DAC reads one code-0 leakage low (0.023 uA at ff_hot, 0.003 of a coarse LSB), because the model has no term for it.

The separate model bench of commit 2b9dd7a (``signoff sim signoff/ragtrack.toml model --corner tt --samples 0``) took 903 s of CPU, of which 759 s and 52,167 iterations went to a step that the track bench also ran. In the track bench the model adds the offsets, the decision time and the operating points in the search deck and 0.1 s in Icarus. ``signoff sim signoff/ragtrack.toml track --corner tt --samples 0`` at commit 0c2d027 read the same code from the model and the transistors on all 45 clocks after the step (0 to 15, then 16 to 144 in steps of 8, settled from clock 34 in the 144/152 bobble), so code_diff_lsb read 0. The offsets, the decision time and the 11 operating points took 25 s and 26,598 iterations there.

Model parameters ignored by Icarus
   The model read its parameter file with a case statement on the name. Icarus 13 matches no string in a case statement and reports a width error at run time for each line, so every parameter kept its ideal value and an unknown name passed. A scratch run of the model testbench with an offset of 50 mV still settled the 150 mA step at 144, where it must read 96. The names are now compared one by one, and the tests run the model with that offset and with a top bit of half its weight.

DEC glitch at 1 mV overdrive
   The first ``make linearity`` (commit 14ce3a4) stopped at ss_hot, because DEC crossed half the supply three times in the clock that was to raise it. A scratch session of the same search deck (ss_hot, trim code 31, 1 mV above the offset) showed DEC rising 16.8 ns after the clock edge, falling back at 20.0 ns and rising for good at 27.5 ns. The counter takes DEC about 470 ns later, so the count is not affected, but DOUT shows the glitch. The model's decision time is now DEC's last crossing in the high half of the clock. The decide bench glitched in the same way, and its cause and the bench's fix are under the comparator above (DEC crosses three times at 1 mV overdrive).

Leakage counted with every bit
   The first parameters took each bit as the current at that bit's code, which holds the leakage of every switched-off cell. At 125 C the sum of the bits of code 152 then read 152.108 uA at ff_hot against 152.061 uA on transistors, and the fine range of the linearity record reached -1.308 LSB there (``make linearity`` at commit 7a4ebea), against -1.218 LSB with the leakage taken off (the table below). The current at code 0 is now taken off every bit.

Linearity record
   ``make linearity`` runs the linearity bench at the four corners, outside CI, and draws ``doc/linearity.png``. The load idles until the track bench's step time, rises to 248 mA in 24,800 clocks (0.01 uA of sense current a clock) and falls back to 0 in as many. The error of each reading is CODE less the sense current (load over 1000) at the decision behind it, in LSB of CODE's range. Mismatch was not simulated.

   .. list-table:: ``make linearity`` at commit 2b9dd7a (``signoff sim signoff/ragtrack.toml linearity --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4``)
      :header-rows: 1

      * - Corner
        - Fine range, below 16 uA
        - Coarse range, 16 uA and up
        - Worst
      * - tt
        - -1.188 to -0.008 LSB
        - -1.032 to -0.022 LSB
        - 1.188 LSB
      * - ss_cold
        - -1.168 to -0.008 LSB
        - -1.030 to -0.019 LSB
        - 1.168 LSB
      * - ss_hot
        - -1.248 to -0.008 LSB
        - -1.035 to -0.029 LSB
        - 1.248 LSB
      * - ff_hot
        - -1.218 to -0.008 LSB
        - -1.034 to -0.025 LSB
        - 1.218 LSB

   The loop bobbles between the two codes that bracket the sense current less the offset over 1 kohm, and CODE is the lower of them. The error therefore runs from -1 LSB less the offset to 0 less the offset. In the fine range 1 LSB is 1 mV at the comparator, so the trimmed offset of 0.155 to 0.235 mV moves the band down by 0.16 to 0.24 LSB, and in the coarse range by an eighth of that. The band's top reads -0.008 LSB only at the start of the ramp, where CODE stays 0 while the sense current is below the offset. A further 0.01 LSB is the ramp's own step between clocks. Full scale (248 mA) reads 240, 1 LSB low. A band of plus or minus 1 LSB is therefore missed at every corner, by 0.17 to 0.25 LSB in the fine range and by 0.03 to 0.035 LSB in the coarse range. With the offsets that the specification allows after trim (0.3 mV at 27 C, 2 mV over temperature) the fine range would reach -1.3 and -3 LSB.

   The linearity bench took its block figures from the track bench's search deck from commit cdb3d3c on, and ``signoff sim signoff/ragtrack.toml linearity --corner tt --samples 0`` there read the same band at tt.

   The band is now centred (the logic's entry, error band half an LSB low). Count n sinks n plus half an LSB of its range, and CODE is the upper of the bobble, so the error runs from -0.5 to +0.5 LSB less the offset.

   .. list-table:: ``make linearity`` at commit fa41f86, after the centring (``signoff sim signoff/ragtrack.toml linearity --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4``)
      :header-rows: 1

      * - Corner
        - Fine range, below 16 uA
        - Coarse range, 16 uA and up
        - Worst
      * - tt
        - -0.698 to +0.318 LSB
        - -0.531 to +0.480 LSB
        - 0.698 LSB
      * - ss_cold
        - -0.678 to +0.338 LSB
        - -0.526 to +0.484 LSB
        - 0.678 LSB
      * - ss_hot
        - -0.748 to +0.258 LSB
        - -0.532 to +0.474 LSB
        - 0.748 LSB
      * - ff_hot
        - -0.728 to +0.288 LSB
        - -0.534 to +0.475 LSB
        - 0.728 LSB

   The trimmed offsets at trim code 31 (+0.175 to +0.235 mV) move the fine band down by 0.18 to 0.24 LSB and the coarse band by an eighth of that, and 0.01 LSB is the ramp's own step. Full scale (248 mA) reads 248 and 15.9 mA reads 16. The track bench's own ramp (0.04 uA a clock) gives the project row model_linearity at every corner in CI.

Crossed corners
---------------

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow, from ``tests/cases/crossed_corners.toml``, which includes ``signoff/ragtrack.toml`` and adds six corners: ss at 1.98 V and -40 C, ff at 1.62 V and 125 C, tt with res and cap both high and both low, ss at 1.62 V and -40 C with res and cap low, and ff at 1.98 V and 125 C with res and cap high. The locked corners are unchanged. The track bench was not run there, because the power bench holds the same blocks and the logic at a tenth of its cost.

.. list-table:: ``signoff sim tests/cases/crossed_corners.toml BENCH --corner`` with the six crossings. Decide, noise and trim were run again on the mirrored, folded core of commit 39c9070 (``-j 3 --samples 2``), the other two on the earlier sizes.
   :header-rows: 1

   * - Bench
     - Blocks
     - Result over the six crossings
   * - dacmm, no mismatch
     - dac_coarse, dac_fine, bias
     - systematic 15 uA, 16 uA and step errors within 0.0227 LSB, gain error 0.030 to 0.049 %
   * - decide
     - cmp_core, extracted
     - 8.46 to 21.6 ns (ff at 1.62 V and 125 C), to DEC's first crossing and again to its last (``signoff sim tests/cases/crossed_corners.toml decide -j 3`` at the six crossings, commit 6372e54)
   * - noise
     - cmp_core, extracted
     - 0.047 to 0.076 mV (ff at 1.62 V and 125 C)
   * - trim, 2 samples
     - cmp_core (extracted), inmux, bias
     - offset_27c at most 0.1275 mV, offset_temp at most 0.4412 mV, span 11.47 to 11.65 mV
   * - power
     - every block, logic as extracted cells
     - 101 to 133 uW, with the 16/24 uA bobble at every crossing

Nothing failed on the final sizes. Two earlier runs at the crossings showed the following.

- With the 390 fF output capacitors of the first cut, the noise estimate at ff, 1.62 V and 125 C read 0.115 mV, near the 0.12 mV that the specification sets at the typical corner alone. The 800 fF capacitors of the trim attempts bring it to 0.076 mV.
- A version of the trim bench under change read DEC 200 ns after the rising edge. At ss, 1.62 V and -40 C with the passives low, sample 1 decided later than that and failed the bench's own check against DEC at 0.9 of the clock. The bench now reads 450 ns after the edge, and the same crossing passes.

Run budgets
-----------

The CI run that the README's results name, a clean clone of commit e2705c6 with an empty HOME on 8 cores, took 951 s and 3118 s of CPU (0.87 core-hours). Its track run at tt printed 11 s for the search, 26 s for the block figures, 463 s for the load step with the logic on transistors (395 s and 60,486 iterations for the step), 110 s for the co-simulated step and 1.0 s for the model's step and ramp, about 611 s against 600. The co-simulated runs at ss_cold, ss_hot and ff_hot took 144 to 164 s in their printed parts, and the 60 trim samples 15.2 to 22.7 s each (1051 s in all), within their 40 s. The CI run of commit f2d46bb, before the core was redrawn, printed about 694 s for the track run at tt with 61,476 iterations for the step, so the step's work is within 2 % of what it was and the lower CPU time comes from the host. Pinned to two cores (``taskset -c 0,1 .ci/run`` on a clean clone of commit 6f135c8, whose changes from f2d46bb are documents, labels and about-strings), CI took 1665 s and 3127 s of CPU (0.87 core-hours), and its track run at tt printed about 671 s. A second CI run, on a clean clone of commit 7f7d498, whose layout and benches are those of e2705c6, gave the same table row for row in 880 s and 2903 s of CPU (0.81 core-hours). Its track run at tt printed 579 s for exactly the same iterations (69,031 for the load step on transistors, 84,027 co-simulated), and its trim samples 14.2 to 19.6 s. The reading falls on either side of the budget with the host, so the track run at tt stays the one budget that is not met, for the reasons of the three attempts below.

The table below is from the CI run of commit 02d0149, a clean clone with an empty HOME on 8 cores, in which up to eight runs at a time shared the machine. The track, trim and power benches print their own CPU time, and the track bench prints it for the search, the model's block figures, the ramp, the reset and idle clocks, and the step. They are records, not limits of any test.

.. list-table::
   :header-rows: 1

   * - Run
     - Budget
     - Measured
   * - track at tt, logic on transistors and co-simulated, model included
     - 600 core-seconds
     - 902 s in its printed parts: 13 s for the search, 22 s for the offsets, decision time and DAC operating points, 22 s for the 2 us ramp, 88 s for the reset and idle clocks, 603 s and 57,897 iterations for the step on transistors, and 155 s and 84,488 iterations for the co-simulated ramp and step (missed)
   * - track at ss_cold, ss_hot and ff_hot, co-simulated, model included
     - 600 core-seconds
     - 188 to 190 s, of which 145 to 150 s and 80,010 to 83,159 iterations for the ramp and the step
   * - track, each of the two mismatch samples from test mode, co-simulated
     - 600 core-seconds
     - 68 and 72 s, of which 60 and 63 s for the ramp and 12 clocks after TEST falls
   * - trim, one sample
     - 40 s, one ngspice session
     - 20.0 to 46.2 s and 33,786 to 45,554 iterations, 1850 s for the 60 samples. 57 samples took 40 s or less, and the three that took 40.5, 42.9 and 46.2 s ran 32 to 37 decisions in 6 or 7 transients, where a flip outside its window widened it (missed)
   * - power
     - 150 s
     - 102 s of analysis
   * - flow
     -
     - once, in ``make build``, and the flow bench reads its reports
   * - CI, whole
     - 30 minutes and 2.5 core-hours on 8 cores
     - 1210 s and 4382 s of CPU, 1.22 core-hours

The same commit pinned to two cores (``taskset -c 0,1 .ci/run`` on a clean clone with an empty HOME) took 2608 s (43.5 minutes) and 4953 s of CPU (1.38 core-hours), with both configurations in SIGNOFF PASS. There the track run at tt took 1079 s in its printed parts and the trim samples 25.0 to 44.3 s, five of them over 40 s. Other work ran on the machine during part of that run.

The track run at tt sets CI's wall time, because it runs alone for its last ten minutes. The same code stood on every clock of every corner as before, and the co-simulated step at tt read the same CODE and count as the transistors' on all 48 readings (track_cosim_agreement).

Where the cuts came from, against the CI run of commit d3e189c below (14,930 s of CPU):

- The model bench left CI, and the track bench runs the model on its own step. Its block figures come from the search deck, 22 to 32 s in place of 150 to 190 s, and the four model runs cost about 4600 s before.
- The flow runs once, in ``make build``, where it ran twice before (374 s each).
- Away from tt the logic is co-simulated, which cuts a step from 772 to 976 s to 145 to 150 s although every run now reads 45 clocks after the step.
- The mismatch samples start from test mode, 68 and 72 s against about 900 s each.
- The supply ramps in 2 us in place of 10 us. It costs 2,364 iterations at tt, and the reset and idle clocks 8,325.

The track run at tt misses its 600 core-seconds by half again. We recorded three attempts at it:

1. The cuts of the review of the first circuit (the entry on the track bench's run time above): the search on the analog blocks alone, the gain from an operating point, the damped decoupling block and a step that stopped after its hold. They brought the run from 947 s to 686 to 811 s, alone on the machine.
2. The model's block figures moved into the search deck, a 2 us ramp and the pauses at the ramp and the step. The step itself grew, because R18 of the review asks for 45 clocks after it in every run, and reads 57,897 iterations at 9 to 10 ms each, 603 s in CI.
3. The co-simulated logic, which is about six times cheaper an iteration. It cannot stand in at tt, where the logic stays on transistors and the co-simulated run is checked against them, so at tt it adds 155 s.

Of the 902 s, 712 s go to the ramp, the idle clocks and the 45 clocks of the step with the logic's 1360 transistors, which is the physics that the rows at tt need, and the comparison takes the rest. So the budget is out of reach with the logic on transistors at tt, and ``signoff/pending`` holds the miss.

The trim samples missed their 40 s only on three samples whose flips fell outside a window and cost a transient more. The earlier attempts on the trim bench (its entries above: decisions inside one transient, KLU, the shorted dummies left out, the folded trim cells, the resolutions and windows fitted to each row) brought a sample from 270 s on the first extraction to 20 to 46 s here, under the load of eight runs.

The table below is from the CI run of commit d3e189c, before the model moved into the track bench. In that run eight runs at a time shared eight cores. Every bench that holds cmp_core simulated its extraction, the logic ran as the routed netlist (115 cells, 1360 transistors), and the model bench ran for the first time in CI. The track, trim and model benches print their own CPU time and iterations, and ngspice prints the power run's analysis time. They are records, not limits of any test.

.. list-table::
   :header-rows: 1

   * - Run
     - Budget
     - Measured
   * - track, one corner or sample
     - 400 core-seconds
     - 788 to 999 s, of which 16 to 27 s for the search and 772 to 976 s and 52,746 to 58,905 iterations for the ramp and the step (missed)
   * - model, one corner
     - 400 core-seconds
     - 1083 to 1210 s, of which 74 to 88 s for the search, offsets and decision time, 76 to 99 s for the DAC operating points and 925 to 1028 s for the step (missed)
   * - trim, one sample
     - 40 s, one ngspice session
     - 37.5 to 71.4 s, 33,786 to 45,554 iterations, 48 of the 60 samples in 28 decisions and 5 transients (missed)
   * - power
     - 150 s
     - 164 s of analysis (missed)
   * - flow
     -
     - 374 s in the bench, and once more in ``make build``
   * - CI, whole
     - 30 minutes on 8 cores and 2.5 core-hours with the model bench
     - 2478 s and 14930 s of CPU, 4.15 core-hours (missed)

The six track runs take about 5300 s of it, the four model runs about 4600 s and the 60 trim samples 3009 s. A second CI run on commit 0d8dbce read the same value in every row and the same iterations in every track and model run, and took 2934 s and 17256 s of CPU (4.79 core-hours), with track runs of 931 to 1077 s, model runs of 992 to 1133 s and trim samples of 52.3 to 106.4 s (4629 s for the 60), so the CPU time of equal work moved by a sixth with the load of the host. The trim samples cost 4478 s in the CI run of commit a5961e2 and the resolutions fitted to each row (the bench's entry) took a third off. The routed logic holds 219 more transistors than the plain synthesis, and a step took 52,167 to 53,634 iterations before against 52,746 to 58,905 now, so a track run costs about a fifth more than in the earlier runs below. On a 2-core machine this CI would need over 2 hours of CPU against its limit of 120 minutes, less the part of that which the load of eight runs adds here.

The model bench then repeated the track bench's step at each corner, because it had to run the transistors on the same step and read nothing from another bench's folder. The track bench is bound by the logic's transistors at each tracking clock and by the comparator's edges (its entry), and no cut of the clocks of a run was found that keeps the physics that the rows need: the ramp, the reset, the whole step and five clocks of hold. The budgets are therefore missed, and ``signoff/pending`` holds the miss.

Earlier records
   Three CI runs with the drawn core, the Yosys netlist of the logic and no model bench came before. Commit 269233b took 2370 s and 12646 s of CPU (3.51 core-hours), with trim samples of 65 to 146 s and track runs of 761 to 903 s. Commit 41dcded, which changed only documents, took 2076 s and 10856 s (3.02 core-hours), and commit a5961e2 took 1871 s and 10004 s (2.78 core-hours), with trim samples of 50 to 118 s and track runs of 647 to 777 s. The three read the same figure in every row, so these counts move by about a fifth from run to run with the load of the host. An iteration costs more when eight runs share the machine: ten clocks of the trim deck took 11.0 s alone, 11.5 s with four copies at once and 14.8 s with eight (scratch batch runs).

   The runs below came before the drawn core entered the whole design's benches. The first table is from the CI run of commit 19c9abe.

   .. list-table::
      :header-rows: 1

      * - Run
        - Budget
        - Measured
      * - track, one corner or sample
        - 400 core-seconds
        - 150 to 192 s for the trim search and 711 to 809 s for the ramp and the step, about 870 to 1000 s in all (missed)
      * - trim, one sample, schematic core
        - 40 s, one ngspice session
        - 41 to 75 s in one session (missed)
      * - power
        - 150 s
        - 126 s of one thread
      * - CI, whole
        - 30 minutes on 8 cores and 2 core-hours
        - 2151 s and 10279 s of CPU, 2.86 core-hours (missed)

The runs below were single runs of the benches of commit 19c9abe, timed with ``/usr/bin/time`` (user and system time of the whole command) while up to four other simulations shared the eight cores. Every track run read trim code 31, settle_clocks 34, error_lsb 0.75, bad_steps 0 and idle_code_max 0.

.. list-table::
   :header-rows: 1

   * - Run
     - Budget
     - Measured
   * - ``signoff sim signoff/ragtrack.toml track --corner tt --samples 0``
     - 400 core-seconds
     - 1077 s (missed)
   * - the same at ss_cold
     - 400 core-seconds
     - 774 s (missed)
   * - the same at ss_hot
     - 400 core-seconds
     - 973 s (missed)
   * - the same at ff_hot
     - 400 core-seconds
     - 970 s (missed)
   * - ``signoff sim signoff/ragtrack.toml power --corner tt``
     - 150 core-seconds
     - 103 s, 110.7 uW, on the kit's plain cells (the entry above)

The cuts of the track bench were measured one at a time at tt, each with ``/usr/bin/time -v signoff sim signoff/ragtrack.toml track --corner tt --samples 0`` (user and system time of the whole command). The runs of each cut on its own shared the machine with one scratch simulation for part or all of their time, and the others ran alone. Every run read trim code 31, gain_error_pct 0.032, idle_code_max 0, bad_steps 0, settle_clocks 34 and error_lsb 0.75, with the same code on every clock. The last two rows are the same bench, so their spread is that of the host.

.. list-table::
   :header-rows: 1

   * - Track bench at tt
     - Trim search
     - Ramp and step
     - In all, against 400 core-seconds
   * - before the cuts (commit c4d997f)
     - 165 s
     - 768 s
     - 947 s (missed)
   * - search on the analog blocks alone
     - 36 s
     - 715 s
     - 766 s (missed)
   * - decoupling block alone
     - 105 s
     - 733 s
     - 853 s (missed)
   * - both
     - 15 s
     - 656 s
     - 686 s (missed)
   * - both, with the iteration counts printed
     - 13 s, 7,441 iterations
     - 719 s, 52,680 iterations
     - 746 s (missed)
   * - both, with cmp_core extracted (commit 49f44e4, with the power bench beside it)
     - 26 s, 7,975 iterations
     - 766 s, 52,167 iterations
     - 811 s (missed)
