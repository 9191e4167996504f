Ragtrack datasheet
==================

Ragtrack measures the current of a high-side load switch by tracking it. The load switch (1 ohm) and its 1000:1 sense replica (1 kohm) hang from the same rail. Two cascoded binary current DACs sink the sense current from the sense node VS, a trimmed comparator tells on every rising clock edge whether VS sits above the load node VL, and an up/down counter moves the DACs by one LSB of the present range on the falling edge. At balance the sense current is the load current over 1000, and the code is that current in microamperes: steps of 1 uA below 16 uA (1 mA of load) and of 8 uA from 16 uA up to 248 uA (248 mA of load). Each count sinks half an LSB of its range more than its value, and CODE is the upper of the two counts that the loop bobbles between, so CODE is the count nearest the sense current. The comparator offset is trimmed in production through a test mode.

The IP is built on SKY130 and is a hard macro with its own logic. It is meant for the emitter load switch of an NDIR gas-sensor chip.

Block diagram
-------------

::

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

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V. The load switch and its replica hang from the same rail
   * - IREF
     - input
     - 16 uA into the pin
   * - CLK
     - input
     - 1 MHz, 50 % duty. The comparator decides on the rising edge, the counter moves on the falling edge
   * - RST_N
     - input
     - asynchronous assert, synchronous release after two falling edges. CODE is 0 after reset
   * - VS, VL
     - analog
     - sense node and load node
   * - TEST
     - input
     - static. Shorts the comparator inputs to VT = VDD - 0.1 V, adds the half-step trim unit, drives the DACs from FCODE and holds the count
   * - FCODE[7:0]
     - input
     - DAC code in test mode. On leaving test the count continues from FCODE clamped to a tracking code
   * - TRIM[5:0]
     - input
     - trim code, held by the host
   * - CODE[7:0]
     - output
     - sense current in uA, the count nearest to it, updated on the falling edge
   * - RANGE
     - output
     - high when CODE is 16 or more
   * - OVR
     - output
     - high while the count is 0xF8 and the comparator asks for more
   * - DOUT
     - output
     - comparator decision in every mode, 1 when VS is above VL

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Reference current into IREF
     -
     - 16
     -
     - uA
   * - Clock frequency, fed through 50 ohm with 2 ns edges
     -
     - 1
     -
     - MHz
   * - Load current
     - 0
     -
     - 248
     - mA

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run signoff/ragtrack.toml`` in the CI run of commit e2705c6 (``.ci/run`` on a clean clone with an empty HOME, 2026-12-22), which ended in SIGNOFF PASS, at the four corners of the specification (tt at 1.8 V and 27 C, ss at 1.62 V with -40 C and 125 C, ff at 1.98 V and 125 C). Min and Max are taken over the corners and mismatch samples of each row, and Typ is the tt figure where the row has one. The source column says what was simulated. "Extracted core" means that cmp_core was simulated from its drawn layout (capacitance only) and the other analog blocks from their schematics. "Schematic" means the DAC and bias blocks alone, and "model" the real-number model against the transistors on the same step. The noise figure is an estimate from ``.noise`` of the preamp, because ngspice has no periodic noise analysis. DEC crosses half the supply once in every decision at every corner. The track runs at the four corners settled in the 144/152 bobble with CODE 152, and the model matched the transistors' code on every clock from the step to the end of the run. At tt the logic ran on transistors, and at the other corners it was co-simulated in Icarus behind its port cells on transistors, which read the same code and count as the transistors at tt. The two mismatch samples at ss and 125 C entered tracking from test mode at code 136 and settled within 0.75 LSB, the reading of the climb at 144 before the bobble. In the same run the DAC current at each decision edge of the tracking moves stayed within 0.021 LSB of its settled value at every corner, and the model's code error over a ramp through both ranges and back stayed within 0.712 LSB.

.. include:: datasheet_characteristics.rst

.. image:: datasheet_step.png
   :alt: CODE after the 0 to 150 mA step at each corner

A step from no load to beyond full scale needs 45 moves of the count (16 of 1 uA and 29 of 8 uA), so it settles in 47 clocks, which the logic bench holds on the model. The specification's 40 clocks bind the 0 to 150 mA step.

Transfer curve
   Count n sinks n plus half an LSB of its range (a 0.5 uA unit in the fine DAC below 16, a 4 uA unit in the coarse DAC from 16 up), and CODE is the upper of the two counts of the bobble, so the error band is centred on the sense current and runs from -0.5 to +0.5 LSB before the offset. The trimmed offset moves it either way, by up to 0.19 LSB at 27 C and up to 0.68 LSB at -40 C and 125 C in the fine range, where one LSB is 1 mV at the comparator, and by an eighth of that in the coarse range. The curve and its error come from the real-number model with each corner's block parameters without mismatch (``make linearity`` at commit fa41f86, design notes, linearity record). At the worst corner (ss at 125 C) the error runs from -0.75 to +0.26 LSB in the fine range, and at every corner it stays within -0.534 to +0.484 LSB in the coarse range. Full scale (248 mA) reads 248, and a load of 15.9 mA reads 16. Count 15 sinks 15.5 uA and count 16 sinks 20 uA, so the DAC stays monotonic across the handover.

.. image:: linearity.png
   :alt: transfer curve and code error of the model

.. image:: datasheet_handover.png
   :alt: DAC error across the range handover, mismatch samples

Production trim
---------------

The trim runs at 27 C and 1.8 V with the clock running.

1. Assert TEST. The comparator inputs are shorted to VT, the half-step unit loads one side of the preamp, and the DACs follow FCODE.
2. Search TRIM[5:0] from the MSB down. For each trial code the tester sets TRIM, waits for one clock and reads DOUT on 63 rising edges. The trial bit stays set when the majority decides 0.
3. The code that the search ends on is the one nearest to zero offset in normal mode, because the half-step unit moves the flip by half a trim step. Store it in the host and hold it on TRIM[5:0].
4. Set FCODE to the code that tracking should start from (0 for a start from zero) and release TEST. The count continues from FCODE, clamped to a tracking code.

.. image:: datasheet_offset.png
   :alt: trimmed offsets of the extracted mismatch samples

Test mode and registers
-----------------------

While TEST is high the counter holds, the DACs are driven from FCODE and DOUT shows the comparator's decision. TEST is sampled on the falling edge for the hold, so a TEST edge near the falling edge never steps some bits and not others. On leaving test the count is FCODE clamped to a tracking code: every code from 0xF8 up becomes 0xF8, and from 16 up the fine bits are cleared (0x13 becomes 0x10).

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Reset
     - Behaviour
   * - count
     - 8
     - 0
     - moves by 1 below 16 and by 8 from 16 up on every falling edge, towards the comparator's decision. 15 + 1 gives 16 and 16 - 1 gives 15. It holds at 0 and at 0xF8
   * - CODE
     - 8
     - 0
     - the upper of the last two counts, updated on the falling edge
   * - reset synchroniser
     - 2
     - 0
     - releases the count two falling edges after RST_N rises

Layout
------

cmp_core, the comparator and trim core, is drawn by ``layout/cmp_core.py``. The other blocks are schematics, and the logic is the kit's standard cells placed and routed by the stock OpenROAD flow. The core is 221.9 by 88.9 um (19,722 um2, ``signoff run signoff/cmp_core.toml`` in the CI run of commit e2705c6), with no DRC error in Magic or KLayout, an LVS match and no antenna violation in Magic's check.

.. list-table::
   :header-rows: 1

   * - Place
     - Contents
   * - left
     - the trim array, two rows of 41 unit slots inside a ring of dummies, with the cascodes above and below it and the steering switches and trim inverters under it. The two 800 fF MIM capacitors lie over the array
   * - middle
     - the riser bands of both halves, with the met4 tracks that join them
   * - top right
     - the preamp input pair and tail, and the two load resistors above them, interleaved ABBAABBA
   * - bottom right
     - the StrongARM latch, the latch buffers, the SR latch and the clock buffer
   * - over every block
     - supply rails on met5. The logic's ground meets the analog ground only at the VSS pin, on the right edge

.. image:: cmp_core_layout.png
   :alt: layout of cmp_core
