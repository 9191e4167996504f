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


Model
-----

The real-number model (``model/ragtrack.sv``) holds the rail, the load switch and its replica, both DACs bit by bit and the comparator as a threshold with a delay, around the unchanged control logic. ``model/tb_ragtrack.sv`` runs it in Icarus on a piecewise-linear load, clocked and reset at the track bench's times, and prints CODE 0.9 of a clock after each falling edge. The track bench and the linearity bench take the model's parameters from block simulations at their corner, all in the track bench's search deck:

- The trim search runs at 27 C and 1.8 V, so the comparator is the one that tracks.
- At the corner's supply and temperature, with the inputs at the 150 mA point (VDD - 0.15 V), the bench finds the offset at the found code and at the code above to 10 uV. Test mode shorts the inputs, so its flip is placed half that step above the offset, where the half-step unit puts it.
- Three decisions at 1 mV below, above and below the offset give the decision time, the later of DEC's rise and fall.
- Operating points with the DAC switch gates driven from pins and the sense source at the supply give the DAC current at code 0, at the code of each bit alone, with each half-LSB unit alone, and at 144 and 152 with the coarse half-LSB unit, as the logic selects it. Each bit and each half-LSB unit is its current less the current at code 0 with both half-LSB units off.

The track bench then runs the model on its own 0 to 150 mA step, and ``code_diff_lsb`` is the largest difference between the model's code and the transistors' code on every clock from the step to the end of the run, in LSB of the range at that clock. It also runs the model on a ramp from the step time to 248 mA and back to 0, 6200 clocks each way (0.04 uA of sense current a clock), and ``ramp_error_lsb`` is the worst code error on that ramp in LSB of the code's range, which the project row model_linearity holds at 1 LSB. The model's step and ramp take about 1 s in Icarus. A model two clocks late on the climb reads 2 LSB there. The linearity bench (``benches/linearity.py``) runs the model alone over a ramp.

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

   The linearity bench now takes its block figures from the track bench's search deck. ``signoff sim signoff/ragtrack.toml linearity --corner tt --samples 0`` at commit cdb3d3c read -1.188 to -0.008 LSB in the fine range and -1.032 to -0.022 LSB in the coarse range, as the record above. The other corners were not run again.

   We state the band as it is and do not centre it. Centring needs half an LSB of offset current in each range's DAC (0.5 uA in the fine DAC and 4 uA in the coarse DAC), which is a circuit change that is not made now.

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

These are counts from the CI run that the README's results name, a clean clone of commit 02d0149 with an empty HOME on 8 cores, in which up to eight runs at a time shared the machine. The track, trim and power benches print their own CPU time, and the track bench prints it for the search, the model's block figures, the ramp, the reset and idle clocks, and the step. They are records, not limits of any test.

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
