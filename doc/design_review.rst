Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and later read again for a second set of cases. Both worked by hand calculation and ran no simulation. Each finding below held for the plan as it stood. The last column names the test or run that covers it in this repository.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A coarse reference of four cells at 32 uA and a fine reference at 8 uA bring the total to 86 uA, 155 uW against 150 uW.
     - high
     - IREF (16 uA) enters a two-cell coarse reference directly, and the fine reference gets an 8 uA feed. The plan totals 61 uA.
     - power row (``power.total_uw``)
   * - R2
     - A sign-only search with the inputs shorted stops next to the flip, up to a whole 0.34 mV step from zero, against 0.3 mV.
     - high
     - One extra trim unit loads one side in test mode only, which moves the flip by half a step, so the search returns the code nearest zero.
     - ``tests/test_trim_search.py`` (offsets between two codes, both ways), offset_trimmed_27c over 20 samples
   * - R3
     - 3.2 uA over 63 units at 200 uS gives a 16 mV span and a 0.51 mV step.
     - high
     - A trim unit of about 35 nA, 2.2 uA for 63 units, from the gm/ID table of the pair.
     - trim bench (``span_mv``, ``step_mv``), trim_span over 20 samples at three process corners
   * - R4
     - 150 mA sits 2 uA below code 152, so a DAC gain 1.3 % low moves the bobble to 152 and 160, which is 1.25 LSB off.
     - high
     - The references are copies of the unit cell, the gain from IREF is held within 0.5 %, and the track bench prints it.
     - track bench (``gain_error_pct``), settled_error at every corner
   * - R5
     - Across the handover the loop bobbles on the 15 to 16 uA step, whose sigma was 0.124 LSB while both codes passed.
     - medium
     - The step errors are figures and rows, the fine unit is held to 1.5 % and its reference with its feed to 0.5 %.
     - dac_coarse_step and dac_handover_step
   * - R6
     - Bias mirrors in the DAC gain path add about 0.95 %, which makes the 16 uA figure 0.18 LSB.
     - high
     - No mirror sits in the coarse gain path, the fine feed has its own budget, and every DAC figure is designed to 0.085 LSB.
     - the six DAC rows at -40 C over 30 samples
   * - R7
     - Integrating the input-referred density counts a flat density up to 1 GHz, 0.32 to 0.43 mV.
     - medium
     - The output noise is integrated with the StrongARM as the load and divided by the low-frequency gain.
     - noise row, ``tests/test_noise_integral.py`` (one-pole spectrum)
   * - R8
     - Without end stops the count wraps from 0 to 0xFF at no load and from 0xF8 to 0 beyond full scale.
     - high
     - The count saturates at 0 and 0xF8, FCODE is clamped on leaving test, and OVR flags full scale.
     - ``tests/test_rtl.py`` (no load, 300 mA, FCODE 0x13 and 0xFF), logic_bench row (FCODE 0x00 to 0xFF on leaving test, no load, 300 mA), idle clocks in the track bench
   * - R9
     - res_xhigh_po loads lose their temperature coefficient and noise in ngspice, and move the latch part of the offset.
     - medium
     - The loads and VT use res_high_po.
     - offset_trimmed_temp, noise bench (load resistor noise share)
   * - R10
     - The CPU budget left out the planted faults and the cost of loading the kit for every trim run.
     - medium
     - Faults are budgeted, and each trim sample runs in one ngspice session.
     - the run time that ``.ci/run`` prints

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A track bench that trims at its own corner hides the drift of the trimmed offset. At 125 C, 1.18 mV of drift and residual with a DAC 0.8 % low moves the bobble to 152 and 160.
     - high
     - The track bench trims at 27 C and 1.8 V and keeps that code at its corner. CODE was then the lower of the last two counts, and is now the upper with half an LSB in each DAC (R22), which keeps that case at 144/152 with CODE 152.
     - track bench (``trim_code``, ``error_lsb``), ``tests/test_rtl.py``
   * - S2
     - The production search takes one decision per bit. With about 0.12 mV of noise a deciding comparison 0.095 mV from the flip is wrong about one time in five.
     - medium
     - The search takes a majority of 63 decisions at each trial code.
     - ``tests/test_trim_search.py`` (a comparator model with 0.12 mV rms noise)
   * - S3
     - A systematic error of the fine DAC (for example a fine feed 8 % high) passes every sigma row, because sigma removes the mean.
     - high
     - Project rows hold the mismatch-free error at 15 uA, 16 uA and the handover step within 0.1175 LSB at every corner, which leaves 4.5 sigma of 0.085 LSB within 0.5 LSB.
     - dac_handover_15_systematic, dac_handover_16_systematic, dac_handover_step_systematic

Review of the first circuit
---------------------------

The first circuit was read as a netlist and rerun on a clean clone, with the code sequence of every track run and load cases beyond the locked step.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At ss_cold the track bench skipped code 112 after the step and read 13 on an idle clock with the count at 0. The kit's plain standard-cell SPICE has no junction areas.
     - high
     - The track and power benches simulate the logic's standard cells from their extracted layouts, with junction areas and internal wiring. The upset was numerical: one flip-flop driven with the failing clock's pin waveforms held its state, and CLK reaches the 19 clock pins with a 1.2 ns edge, within the cells' characterised transition, so the logic was left as it was.
     - project rows track_bad_steps and track_idle_code at every corner, ``tests/test_settling.py`` (bad step count)
   * - R12
     - CI took 1804 s on 8 cores and about 2.75 core-hours, so a 2-core machine would pass the 120-minute limit once the core is extracted and the model bench exists.
     - high
     - The profile put about 85 % of every Newton iteration of the track bench in the logic. The track bench takes the DAC gain from an operating point, holds the clock low while the supply ramps, ends each trim decision once it is read and stops the step five clocks after settling. The power bench starts from an operating point and averages one bobble period. The trim bench finds each offset within one transient, to a resolution that fits each row's limit. The track bench runs its search in a session of its own on the analog blocks, and a damped decoupling block on the rail cuts the points of the edges at balance. The drawn core's trim cascodes and switches are folded, and the command benches leave out its shorted dummies. The flow places and routes the netlist of the plain synthesis with buffers on the inputs alone, which keeps the routed logic at 1360 transistors against 1584 from the flow's own synthesis. The track, trim and model benches and the whole CI still miss their budgets, at 14930 s of CPU (4.15 core-hours) in the CI run of commit d3e189c (design notes, run budgets).
     - the CPU and wall times that ``.ci/run`` prints, the run budgets in the design notes
   * - R13
     - The trimmed offset had 11 % margin over the supply on the schematic, because the trim currents followed the supply faster than the pair's gm.
     - medium
     - ITRIM comes from a cascoded output of the bias block, and the trim reference and every trim unit sit below cascodes biased from ITAIL, so no trim current sees a drain voltage that follows the supply. The StrongARM is larger, and the drawn core's wiring is mirrored, so every swinging net of the latch couples to both preamp outputs alike.
     - offset_trimmed_27c over 20 samples at tt, ss_cold and ff_hot on the extracted core, in the CI run that the README names
   * - R14
     - A simulator output file (bsim4v5.out) was tracked at the root.
     - low
     - Removed, and ``.gitignore`` keeps ``*.out`` out of the tree.
     - ``.gitignore`` alone, no test
   * - R15
     - CODE is the lower of the last two counts, so it reads up to one LSB low before any offset, and in the fine range the trimmed offset adds up to 0.3 LSB.
     - medium
     - The band is stated as it is and not centred, because centring needs half an LSB of offset current in each range's DAC, a circuit change. The datasheet gives the band with the model's transfer curve. The band was centred later (R22).
     - the linearity record of the model in the design notes (``make linearity``, -1.25 to 0 LSB at the worst corner), and the datasheet's error plot

Review of the whole design
--------------------------

The whole design was read as it stood, rerun on a clean clone on 8 cores and pinned to two, and run on load cases beyond the locked step and on the waveforms of VS, VL and DEC. The rows below are those on run cost, on figures that could not fail, on the error band, on DAC settling at the decision edge, on the latch's glitch at 1 mV and on the drawn core (R24 to R27).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - CI took 3396 s on 8 cores and 5.70 core-hours, and 8492 s pinned to two cores, past CI's limit of 120 minutes. The transistors' load step ran twice at every corner (track and model benches) and the OpenROAD flow twice.
     - high
     - The track bench runs the model on its own step, with the model's block figures from its search deck, and the model bench left CI. The flow runs once, in ``make build``, and the flow bench reads its reports. The supply ramps in 2 us, and the mismatch samples of the settled error enter tracking from test mode a few codes below the balance. Away from tt the track bench co-simulates the routed logic in Icarus, with the cells on the DAC gates and on DEC as transistors, and at tt it runs both and compares the codes clock by clock.
     - the CPU and wall times that ``.ci/run`` prints, the run budgets in the design notes, project row track_cosim_agreement
   * - R17
     - code_diff_lsb compared the codes only once both runs had settled, where the band at 150 uA is 1 LSB wide, so the row could not fail. A test asserted 0 for a model two clocks late.
     - high
     - Every clock from the step to the end of the run is compared, in LSB of the range at that clock.
     - model_agreement on ``track.code_diff_lsb``, ``tests/test_model_parts.py`` (a model two clocks late reads 2 LSB)
   * - R18
     - The step transient ended once the code had held its band for five clocks, at clock 38 or 39, so a code that left the band after that hold passed.
     - medium
     - Every run reads 45 clocks after the step, and every step figure is taken over all of them.
     - settle, settled_error and track_bad_steps over the whole run, ``tests/test_track.py`` (an excursion after the hold)
   * - R19
     - bad_steps read CODE, the lower of the last two counts, so a count that jumps from 160 back to 144 in the bobble read no bad step.
     - medium
     - The bench rebuilds the count from the DAC switch gates, holds it to one LSB a clock and to multiples of 8 from 16 up, and checks that CODE is the lower of the last two counts on every clock.
     - track_bad_steps on the count, ``tests/test_settling.py`` (that sequence)
   * - R20
     - The power bench printed the supply current of any run, whether or not DEC toggled and the count bobbled about the load.
     - medium
     - The bench fails unless the DACs sink 16 and 24 uA on the two clocks of the averaging window, with DOUT high at 16 and low at 24 uA.
     - the power row, ``tests/test_power.py`` (DEC stuck either way, the count stuck or off by a step)
   * - R21
     - Every offset row was measured with the inputs 0.15 V below VDD, and the offset at the other input common modes of tracking was nowhere shown.
     - low
     - ``make common_mode`` measures the trimmed offset at 4, 16, 150 and 250 mV below VDD on the 20 mismatch samples at tt. On the redrawn core (``make common_mode`` on the layout of commit e2705c6) the worst offset moved by at most 0.0094 mV from its value at the 150 mA point, under a tenth of its margin, so the offset rows keep that point (design notes, trimmed offset over the input common mode).
     - the run of ``make common_mode`` recorded in the design notes, ``tests/test_common_mode.py``
   * - R22
     - The model's linearity record read -1.17 to -1.25 LSB in the fine range and down to -1.03 LSB in the coarse range at every corner, because CODE was the lower of the bobble and the offset adds to it. Full scale read 240, and a load of 15.9 mA read 15.
     - high
     - Each DAC has a half-LSB unit (4 uA in the coarse array, 0.5 uA in the fine array, each on its array's gate line from the bias), which the logic selects with the range of the count, and CODE holds the upper of the last two counts. Count n sinks n plus half an LSB of its range, so the upper count of the bobble is the nearer to the sense current. The DACs cannot sink less than the count, so the offset is added, and count 16 (20 uA) still sinks more than count 15 (15.5 uA). The RTL, the logic bench, the reset test, the flow, the model and the power bench's window (counts 16 and 24 about 24 mA) follow.
     - project row model_linearity on ``track.ramp_error_lsb`` at every corner, the half-LSB units' systematic and sigma rows on the dacmm bench, ``tests/test_model_parts.py`` (a centred band and one half an LSB low, both ranges and the handover), ``tests/rtl/``
   * - R23
     - At ss and 125 C with 1 mV of overdrive DEC rose 16.8 ns after the clock edge, fell at 20.0 ns and rose again at 27.5 ns. Both StrongARM outputs fall together before the latch regenerates, and the winner's dip to 0.82 V crossed its buffer's threshold, so the SR latch was set and reset together.
     - medium
     - The first buffer inverter of each side takes its PMOS source from the other StrongARM output, so it switches only once its own output is a PMOS threshold below the other. The layout follows, with equal drops on Q1 and Q2. The decision time is 32.5 ns worst (ss_hot), against 100 ns.
     - project row decision_crossings on ``decide.crossings`` at every corner and drop in both configurations, ``tests/test_decision_time.py`` (one and three crossings, in either order)
   * - R24
     - Magic's antenna check of cmp_core reported a ratio of 561.6 against 400 on the met2 of Xright0's gate. TRIMB0 ran 195 um on met2 from the trim inverter in the logic block to a 0.5 by 0.5 um gate, and joined the inverter's drain only on met3. TRIM0 to Xleft0 was drawn the same way. signoff does not check antennas.
     - high
     - The trim inverters stand in the switch row, with their PMOS in a well row under the switches' output channel, so TRIM and TRIMB never leave the trim block and every TRIMB line meets its inverter's drains on met1 and met2. Magic's antenna check runs in ``make test`` on every drawn cell, once for each metal with the layers above it cut away, so that a gate that joins the rest of its net only higher up is checked on its own, and fails on any violation.
     - ``make antenna`` (``layout/antenna.py``) in CI, ``tests/test_antenna.py`` (a planted long gate line that must fail beside the layout as drawn, which must pass), the pending row antennas with its 'tool:' reason
   * - R25
     - Of 26 tap shapes in cmp_core only the left sides carried contacts to metal. At 12.8 ohm a square of li, the far side of the preamp and logic rings was about 1 kohm from its tie and the trim ring about 2 kohm.
     - medium
     - Every side of every ring carries met1 with contacts at the cut pitch, left open only where a drop crosses it. Supply tracks run on to both sides of their ring and tie it there. Each tapped channel has a strip under every ground track, stitched to it at the drops that land on it and at places mirrored about the block's axis.
     - the layout picture, the DRC and LVS of ``signoff run signoff/cmp_core.toml``, the layout script's stop on a ring tied on one side only or a strip with no stitch
   * - R26
     - The global VDD was one 0.3 um met2 track of about 42 ohm to the logic, and VSS two such tracks of about 40 ohm. The clock buffer, SR latch and StrongARM returned along the VSS track that tied the preamp's tail and its ring.
     - medium
     - Rails of 3.2 um on met5 lie over every block, held by via stacks on the block's 1.2 um supply riser. The ground rails, and the trim block's VDD rail over its well, also stack down to the far side of their ring. The logic's ground (its rail, riser and ring) meets the analog ground of the trim array, the preamp and the capacitors only at the VSS port, through a met4 link on the far side of the logic. The capacitors' bottom plates are on the analog ground.
     - the layout picture, the decide, trim and noise rows on the extracted core
   * - R27
     - cmp_core was 310.9 by 112.9 um (35,092 um2), and 43 % had nothing drawn. The single-row trim array set the width, its dummy row added 2,400 um2, the MIM capacitors had a region of their own, and every block had its own riser band.
     - medium
     - The trim units stand in two rows of 41 slots, each slot with its point image holding one group, inside a ring of dummy rows and columns. The capacitors lie over the array with their bottom plates on VSS. The preamp and its loads are one block, the preamp and the logic share one riser band beside the trim block's, and the global tracks cross the two bands on met4. The core is 221.9 by 88.9 um (19,722 um2, CI run of commit e2705c6).
     - project row cmp_core_area on ``cmp_core.area_um2`` in ``signoff/cmp_core.toml``, at most 21,000 um2
   * - R28
     - The guard against ngspice dropping the loads' noise accepted a resistor share of zero.
     - low
     - The noise bench fails when the poly loads make less than 1 % of the output noise power. They make 3.3 to 6.6 % at the four corners.
     - the noise row, ``tests/test_noise_integral.py`` (all-zero and below-floor shares)
   * - R29
     - In the settled 144/152 bobble at ff, 1.98 V and 125 C the coarse array sank about 1.5 uA away from its settled current at the decision edge and about 0.5 uA a clock later. A unit that turns on lifts its bottom drain from 0 V into saturation, and the change of its gate charge kicks the coarse gate line (about 75 pF behind 4.5 kohm), which decays in about 0.35 us.
     - medium
     - Each coarse cell has a cancelling gate on the gate line whose channel follows the cell's inverted select and takes up that charge, and a clearing device that pulls the drain of a cell that turns off to 0 V. No bias current is added, and no feedback amplifier. A DAC step bench runs the moves of tracking (15/16, 16 to 24, 120/128, 144/152, 240/248) and compares the current at each decision edge with its settled value: 0.014 to 0.021 LSB worst at the four corners, where it read 0.24 to 0.36 LSB.
     - project row dac_settling on ``dac_step.residual_lsb`` at every corner, ``tests/test_dac_step.py`` (a known exponential, a flipped sign, the worst in either order)
