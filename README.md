# Ragtrack

Ragtrack is an 8-bit, two-range tracking current-sense ADC on SKY130 for the emitter load switch of an NDIR gas-sensor chip. The load switch (1 ohm) and its 1000:1 sense replica (1 kohm) hang from the same rail. Two cascoded binary current DACs sink the sense current, a trimmed comparator tells every clock whether the sense node sits above the load node, and an up/down counter moves the DACs one LSB of the present range towards balance. The code is the sense current in microamperes: steps of 1 uA below 16 uA and of 8 uA up to 248 uA.

```
   VDD ──┬──────────────┬───────────────────────────────────────────────┐
        1 ohm          1 kohm                                            │
   VL ───┤         VS ───┤                                               │
   load  │               ├──────────────┐                                │
   step  ▼               │              │                                │
              ┌──────────┴─┐      ┌─────┴─────┐  DEC   ┌───────────────┐ │
   VT ────────│ inmux      │─────►│ cmp_core  │──────►│ ragtrack_ctrl │ │
   TEST ─────►│ PMOS gates │      │ preamp,   │       │ count, hand-  │─┼─► CODE[7:0], RANGE, OVR, DOUT
              └────────────┘      │ trim,     │◄─CLK──│ over, test    │◄┼── TEST, FCODE[7:0], RST_N
                      TRIM[5:0] ─►│ StrongARM │       └──────┬────────┘ │
                                  └─────┬─────┘              │ C[4:0], F[2:0], COARSE_HALF, FINE_HALF
   IREF ──► dac_coarse reference ──► bias ─┴──► dac_coarse (31 x 8 uA, 4 uA half) and dac_fine (7 x 1 uA, 0.5 uA half), sinking from VS
```

| Block | File | Contents |
|---|---|---|
| dac_coarse | `cells/dac_coarse.spice` | 31 unit cells of 8 uA and a 4 uA half-LSB cell, each with a gate that cancels its switching charge on the gate line, and a two-cell reference that IREF enters directly |
| dac_fine | `cells/dac_fine.spice` | 7 unit cells of 1 uA, a 0.5 uA half-LSB cell and an eight-cell reference fed 8 uA by the bias |
| bias | `cells/bias.spice` | cascoded PMOS mirrors of the coarse reference (fine feed, comparator tail, trim feed), cascode gate voltages |
| inmux | `cells/inmux.spice` | PMOS pass and test gates, VT = VDD - 0.1 V in test |
| cmp_core | `cells/cmp_core.spice`, `layout/cmp_core.py` | NMOS preamp with res_high_po loads, offset-binary 6-bit trim below cascodes and half-step test unit, StrongARM, latch buffers sourced from the opposite output, and SR latch. This block is drawn |
| ragtrack_ctrl | `rtl/ragtrack_ctrl.sv` | counter with end stops, range handover, half-LSB unit selects, test mux, output register |
| decap | `cells/decap.spice` | 100 pF of NMOS gate behind 4.5 ohm of poly across the rail, which damps the supply inductance |
| ragtrack | `cells/ragtrack.spice` | top level |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | input | 16 uA into the pin |
| CLK | input | 1 MHz. The comparator decides on the rising edge, the counter moves on the falling edge |
| RST_N | input | asynchronous assert, synchronous release, code 0 after reset |
| VS, VL | analog | sense node and load node |
| TEST | input | shorts the comparator inputs to VT, adds the half-step trim unit, drives the DACs from FCODE |
| FCODE[7:0] | input | DAC code in test. On leaving test the count continues from FCODE clamped to a tracking code |
| TRIM[5:0] | input | trim code, held by the host |
| CODE[7:0] | output | sense current in uA, the upper of the last two counts, which is the count nearest to it |
| RANGE | output | high when CODE is 16 or more |
| OVR | output | high while the count is 0xF8 and the comparator asks for more |
| DOUT | output | comparator decision, 1 when VS is above VL |

## Results

These figures are taken from `build/signoff/ragtrack/spec/table.md` and `build/signoff/cmp_core/spec/table.md`, written by `signoff run` inside `.ci/run`, run with an empty HOME on a clean clone of commit e2705c6 on 2026-12-22, with a read-only copy of the locked limits beside it. Both configurations ended in SIGNOFF PASS, and the locked limits compared equal.

The locked limits have since gained the row bias_loop_stability (the phase margin of the bias loop through IREF, VPC, VCN and the reference cascodes), which no bench measures yet, and one row each for the coarse and fine DAC arrays drawn and judged alone (`signoff/dac_coarse.limits.toml` and `signoff/dac_fine.limits.toml`), which no configuration includes, because neither array is drawn. All three stand in `signoff/pending`, so `signoff run signoff/ragtrack.toml` ends in SIGNOFF OPEN, with every other figure equal to those below (CI run of commit b3995f9).

The drawn comparator core alone (`signoff/cmp_core.toml`) passed with no DRC error in Magic or KLayout, an LVS match and these rows, the first two on its C-only extraction. Magic's antenna check (`make antenna`, which signoff does not make) found no violation.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| decision time at 1 mV overdrive, inputs from VDD-0.3 V to VDD, extracted core alone | at most 100 | 31.35 ns | ss_hot drop=0.0 | met on the extracted layout |
| crossings of half the supply by DEC from the rising clock edge to the falling edge, 1 mV overdrive, extracted core alone | at least 1, at most 1 | 1 crossings | every corner and drop | met on the extracted layout |
| bounding box of the drawn comparator core | at most 21000 | 19722 um2 (221.9 by 88.9 um) | the layout | met, project row |

The whole design (`signoff/ragtrack.toml`) met all 39 rows, and each of its three planted faults was caught. Its trim, decide, noise, track and power benches simulate cmp_core as extracted from its layout (C only) and the other analog blocks as schematics. The logic runs as the routed netlist of the OpenROAD flow, on standard cells extracted from their layouts, in the power bench and in the track bench at tt. At ss_cold, ss_hot and ff_hot and on the mismatch samples the track bench co-simulates the logic in Icarus, with the cells on the DAC gates and on DEC as extracted transistors, and at tt it runs the step on both and compares them. signoff's own table calls these rows "met on the schematic", because most of their blocks are schematics. The model rows compare or run the real-number model with block parameters that the track bench's search deck takes from the same blocks at each corner.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| 0 to 150 mA load step settles within 1 LSB, typical corner alone | at most 40 | 33 clocks | tt | met, cmp_core extracted |
| 0 to 150 mA load step settles within 1 LSB, every corner | at most 40 | 33 clocks | tt | met, cmp_core extracted |
| code error once settled, in LSB of the present range | at most 1 | 0.75 LSB | tt | met, cmp_core extracted |
| offset after the 27 C trim, at 27 C from 1.62 to 1.98 V, extracted core | at most 0.3 | 0.1938 mV | ss_cold sample 1 | met, cmp_core extracted |
| offset after the 27 C trim, at -40 C and 125 C, extracted core | at most 2 | 0.6785 mV | ss_cold sample 1 | met, cmp_core extracted |
| stretch: offset after the 27 C trim, at -40 C and 125 C | at most 1 | 0.6785 mV | ss_cold sample 1 | met, cmp_core extracted (stretch) |
| trim range, half of the offset difference between codes 63 and 0 | at least 10 | 11.037 mV | ff_hot sample 9 | met, cmp_core extracted |
| decision time at 1 mV overdrive, inputs from VDD-0.3 V to VDD, extracted core | at most 100 | 31.347 ns | ss_hot drop=0.0 | met, cmp_core extracted |
| input noise of the preamp from .noise, 1 kHz to 1 GHz, rms | at most 0.12 | 0.05872 mV | tt | met, cmp_core extracted |
| coarse code 15 current error, schematic, -40 C | at most 0.1111 | 0.030018 LSB | tt temp=-40, sigma of 30 samples | met, schematic |
| coarse code 16 current error, schematic, -40 C | at most 0.1111 | 0.033865 LSB | tt temp=-40, sigma of 30 samples | met, schematic |
| error of the step from coarse code 15 to 16, schematic, -40 C | at most 0.1111 | 0.015229 LSB | tt temp=-40, sigma of 30 samples | met, schematic |
| 15 uA (coarse 1, fine 7) current error in fine LSB, schematic, -40 C | at most 0.1111 | 0.069448 LSB | tt temp=-40, sigma of 30 samples | met, schematic |
| 16 uA (coarse 2) current error in fine LSB, schematic, -40 C | at most 0.1111 | 0.033067 LSB | tt temp=-40, sigma of 30 samples | met, schematic |
| error of the step from 15 to 16 uA across the handover, in fine LSB, schematic, -40 C | at most 0.1111 | 0.071272 LSB | tt temp=-40, sigma of 30 samples | met, schematic |
| stretch: handover error, 4.5 sigma within 0.25 LSB | at most 0.0555 | 0.069448 LSB | tt temp=-40, sigma of 30 samples | missed, schematic (stretch) |
| stretch: handover error, 4.5 sigma within 0.25 LSB | at most 0.0555 | 0.033067 LSB | tt temp=-40, sigma of 30 samples | met, schematic (stretch) |
| stretch: handover step error, 4.5 sigma within 0.25 LSB | at most 0.0555 | 0.071272 LSB | tt temp=-40, sigma of 30 samples | missed, schematic (stretch) |
| power while tracking, sense current excluded, on transistors | at most 150 | 115.04 uW | tt | met, cmp_core extracted |
| model code against the transistors' code on the same load step, every clock from the step to the end of the run | at most 1 | 0 LSB | tt | met, model against transistors, cmp_core extracted |
| failed checks of the self-checking logic bench | at most 0 | 0 checks | tt | met, RTL and routed netlist |
| outputs still unknown after reset in Icarus | at most 0 | 0 outputs | tt | met, RTL and routed netlist |
| routing and DRC violations of the logic after the stock OpenROAD flow | at most 0 | 0 violations | tt | met, routed logic |
| worst setup slack at the slow and fast corners with a 5 % derate | at least 0 | 96.129 ns | tt | met, routed logic |
| worst hold slack at the slow and fast corners with a 5 % derate | at least 0 | 0.0964 ns | tt | met, routed logic |
| 15 uA error without mismatch, schematic | at least -0.1175, at most 0.1175 | 0.02301 LSB | ff_hot | met, schematic |
| 16 uA error without mismatch, schematic | at least -0.1175, at most 0.1175 | 0.020263 LSB | ff_hot | met, schematic |
| 15 to 16 uA step error without mismatch, schematic | at least -0.1175, at most 0.1175 | -0.0027476 LSB | ff_hot | met, schematic |
| 15 uA error sigma against the design budget, schematic, -40 C | at most 0.085 | 0.069448 LSB | tt temp=-40, sigma of 30 samples | met, schematic |
| 16 uA error sigma against the design budget, schematic, -40 C | at most 0.085 | 0.033067 LSB | tt temp=-40, sigma of 30 samples | met, schematic |
| handover step error sigma against the design budget, schematic, -40 C | at most 0.085 | 0.071272 LSB | tt temp=-40, sigma of 30 samples | met, schematic |
| DAC gain from IREF at code 152 without mismatch, schematic | at least -0.5, at most 0.5 | 0.041184 % | ff_hot | met, schematic |
| coarse half-LSB unit current less 4 uA, at coarse code 2, without mismatch, schematic | at least -0.05, at most 0.05 | -0.0031667 LSB | ss_cold | met, schematic |
| fine half-LSB unit current less 0.5 uA, at 15 uA, without mismatch, in fine LSB, schematic | at least -0.05, at most 0.05 | 0.0099752 LSB | ss_cold | met, schematic |
| coarse half-LSB unit current error sigma, at coarse code 2, schematic, -40 C | at most 0.022 | 0.0018965 LSB | tt temp=-40, sigma of 30 samples | met, schematic |
| fine half-LSB unit current error sigma, at 15 uA, in fine LSB, schematic, -40 C | at most 0.022 | 0.0051473 LSB | tt temp=-40, sigma of 30 samples | met, schematic |
| worst DAC current error at the decision edge, 0.5 us after each tracking move, against the settled current of the same code, in LSB of its range | at most 0.05 | 0.021051 LSB | ss_cold | met, schematic |
| code error once settled, trimmed at 27 C and 1.8 V and run hot, mismatch samples entering tracking from test mode at code 136 | at most 1 | 0.75 LSB | ss_hot sample 1 | met, cmp_core extracted, logic co-simulated |
| model's worst code error over a ramp from 0 to 248 mA and back at 0.04 mA a clock, in LSB of the code's range, from the block parameters at the corner | at most 1 | 0.712 LSB | ss_hot | met, model, block parameters from cmp_core extracted |
| clocks on which the count from C and F moves by other than 0 or one LSB of its range or holds fine bits from 16 up, or CODE is not the upper of the last two counts, from the idle clocks to the end of the run | at most 0 | 0 clocks | tt | met, cmp_core extracted |
| readings on which the co-simulated logic's CODE or count differs from the transistor logic's, on the same step | at most 0 | 0 clocks | tt | met, cmp_core extracted |
| highest code on the idle clocks before the load step, with no load | at most 0 | 0 codes | tt | met, cmp_core extracted |
| crossings of half the supply by DEC from the rising clock edge to the falling edge, 1 mV overdrive, extracted core | at least 1, at most 1 | 1 crossings | tt drop=0.0 | met, cmp_core extracted |

Two stretch rows are missed (the 15 uA handover error and the handover step, 0.0694 and 0.0713 LSB against 0.0555), and they gate nothing. At 300 samples they read the same before and after the coarse cells gained their cancelling gates (design notes, stretch handover figures on new mismatch draws). The settled error reads 0.75 LSB because the climbing count passes 144 one clock before the bobble, in which CODE reads 152 (0.25 LSB). The model's linearity record at finer resolution (`make linearity` at commit fa41f86, outside CI) and the datasheet give the code error over the whole range. On the 20 mismatch samples at tt the worst trimmed offset moved by at most 0.0094 mV between the input common modes of tracking, under a tenth of its margin (`make common_mode` on the layout of commit e2705c6, outside CI, design notes), so the offset rows keep the 150 mA point.

`.ci/run` took 951 s on 8 cores and 3118 s of CPU (0.87 core-hours), against 30 minutes and 2.5 core-hours. The track run at tt took about 611 core-seconds in its printed parts against 600, which `signoff/pending` holds with the design notes' three attempts (run budgets). Its step ran 60,486 iterations, within 2 % of the 61,476 of the CI run of commit f2d46bb, whose track run at tt took 694 s, so the lower figure comes from the host rather than from less work. The 60 trim samples took 15.2 to 22.7 s each, within their 40 s. A second CI run, on a clean clone of commit 7f7d498 (same layout and benches, later documents), gave the same table row for row in 880 s and 2903 s of CPU (0.81 core-hours). Its track run at tt printed 579 s for the same iterations, so the budget is met in one run and missed in the other, and the row stays in `signoff/pending`. Pinned to two cores, the run of commit 6f135c8, before the core was redrawn, took 1665 s (27.8 minutes) and 3127 s of CPU, about the CPU time of this run.

The datasheet (`doc/datasheet.rst`) gives the pins, the operating conditions, the characteristics of this run, the production trim and the test mode.

## Using it

Two commands cover normal work:

```
make track    # the 0 to 150 mA step at the typical corner, printing the code each clock
make test     # the build, Magic's antenna check of the drawn core, the unit tests, then signoff run on each configuration in signoff/
```

`signoff sim signoff/ragtrack.toml rtl` runs the self-checking logic bench around the real-number model and the power-up reset test in Icarus, each on the RTL and on the routed netlist.

The track bench runs the logic as the routed netlist on extracted transistors at tt. At the other corners and on the mismatch samples it co-simulates the logic, which `make logic` writes into `build/cosim/`. There the cells that drive the DAC switches (C[4:0], F[2:0] and the two half-LSB selects) and the input buffer on DEC stay on extracted transistors, and the other 108 cells run in Icarus through ngspice's d_cosim. At tt the bench runs the step on both and fails the row track_cosim_agreement on any reading where CODE or the count differ. The power bench always runs the logic on transistors.

`make build` writes the sizing tables, the logic's routed netlist with the kit cells that it uses extracted from their layouts, and the layout of cmp_core (`build/gds/cmp_core.gds`) into `build/`. The logic is synthesised by `scripts/synth.tcl` and placed and routed by the stock OpenROAD flow on sky130hd (`flow/run.sh`, working in `build/flow/`), and the whole design's benches simulate its final netlist, clock buffers, input buffers and tie cells included. `make trim` runs the production trim on the mismatch samples of the comparator at the typical corner, `make common_mode` measures the trimmed offset at four input common modes on those samples, and `make layout_image` renders `doc/cmp_core_layout.png` from the layout. `make datasheet RUN='CI run of commit ...'` draws the datasheet's plots and writes its table of characteristics from the folders of the last `signoff run`, and prints the run's name on each.

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and sample and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 with libngspice, which the trim and track benches drive from Python, and its Icarus shim (ivlng) for d_cosim.
- Yosys with read_slang, and Icarus Verilog.
- OpenROAD and OpenROAD-flow-scripts with the sky130hd platform in `FLOW_HOME`.
- Magic, netgen and KLayout, which signoff runs for the drawn core, Magic also for the project's antenna check (`make antenna`), and KLayout's Python module in `PYTHON_EXE` for the layout picture.
- The SKY130 PDK under `PDK_ROOT`, and Python 3 with pytest and gdstk, which `.ci/run` installs from PyPI when they are missing.
- matplotlib, which `make datasheet` and `make linearity` need to draw their plots. A fresh machine lacks it and CI draws no plot, so install it by hand with `python3 -m pip install matplotlib`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `layout/` | the gdstk generator of the cmp_core layout, its antenna check, its picture renderer and the wiring capacitance of matched nets |
| `rtl/` | the control logic |
| `model/` | the real-number model of the analog blocks and its Icarus testbench |
| `flow/` | configuration, constraints and run script of the OpenROAD flow for the logic |
| `benches/` | ngspice decks and command benches (track, trim, power, DAC step, logic, linearity, common mode, the flow's report) with the measurements that they use (trim search and approximation, settling and bad steps, decision time and crossings, DAC residual at the decision edge, noise, the model's parameters, run and ramp error) |
| `scripts/` | sizing and delay tables, synthesis, the netlist converters (SPICE and the split for co-simulation), the datasheet's plots and table |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the Icarus testbenches, test inputs and the planted faults |
| `doc/` | datasheet and its plots, design review and design notes |
