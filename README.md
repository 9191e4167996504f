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
                                  └─────┬─────┘              │ C[4:0], F[2:0]
   IREF ──► dac_coarse reference ──► bias ─┴──► dac_coarse (31 x 8 uA) and dac_fine (7 x 1 uA), sinking from VS
```

| Block | File | Contents |
|---|---|---|
| dac_coarse | `cells/dac_coarse.spice` | 31 unit cells of 8 uA and a two-cell reference that IREF enters directly |
| dac_fine | `cells/dac_fine.spice` | 7 unit cells of 1 uA and an eight-cell reference fed 8 uA by the bias |
| bias | `cells/bias.spice` | cascoded PMOS mirrors of the coarse reference, cascode gate voltages |
| inmux | `cells/inmux.spice` | PMOS pass and test gates, VT = VDD - 0.1 V in test |
| cmp_core | `cells/cmp_core.spice` | NMOS preamp with res_high_po loads, offset-binary 6-bit trim and half-step test unit, StrongARM and SR latch |
| ragtrack_ctrl | `rtl/ragtrack_ctrl.sv` | counter with end stops, range handover, test mux, output register |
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
| CODE[7:0] | output | sense current in uA, the lower of the last two counts |
| RANGE | output | high when CODE is 16 or more |
| OVR | output | high while the count is 0xF8 and the comparator asks for more |
| DOUT | output | comparator decision, 1 when VS is above VL |

## Results

RESULTS_TABLE

## Using it

Two commands cover normal work:

```
make track    # the 0 to 150 mA step at the typical corner, printing the code each clock
make test     # the unit tests, then signoff run on each configuration in signoff/
```

`make build` writes the sizing tables and the logic's standard-cell netlist into `build/`, and `make trim` runs the production trim on the mismatch samples of the comparator at the typical corner.

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and sample and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 with libngspice, which the trim and track benches drive from Python.
- Yosys with read_slang, and Icarus Verilog.
- The SKY130 PDK under `PDK_ROOT`, and Python 3 with pytest.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `rtl/` | the control logic |
| `benches/` | ngspice decks |
| `scripts/` | sizing tables, synthesis, the trim search, bisection, settling and noise measurements, the track and trim benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the Icarus testbench and test inputs |
| `doc/` | design review and design notes |
