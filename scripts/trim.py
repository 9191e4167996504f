"""Production trim of one mismatch sample at 27 C and 1.8 V, then its offset by bisection over supply, temperature and code."""

import os
import sys
from pathlib import Path

from bench_parts import environment, pins, reference_source
from ngspice_session import Session, SimulationError, sample
from settling import SettlingError, logic_level
from trim_search import TrimError, bisect, search

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1e-6
FIRST_EDGE = 0.1e-6
TRIM_TEMP, TRIM_VDD = 27.0, 1.8
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40.0, 125.0)
DROP = 0.15                  # input common mode below VDD, the 150 mA point
WINDOW = 0.5e-3              # first bisection window about the expected offset
WIDEST = 40e-3
RESOLUTION = 5e-6
STEP = 0.36e-3               # expected trim step, a higher code lowers the offset
VOTES = 1                    # noise-free simulation, so one decision stands for the production majority


def deck(settings):
    cells = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    vdd = TRIM_VDD
    trims = " ".join(f"TRIM{bit}" for bit in range(6))
    lines = [
        "* ragtrack comparator trim",
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".include {cells}",
        "",
        "* SUPPLY AND REFERENCE",
        f"Vsupply source 0 {vdd}",
        "Rsupply source rail 0.2",
        *reference_source(),
        "",
        "* SENSE AND LOAD NODES",
        f"Vload load_source 0 {vdd - DROP}",
        "Rload load_source VL 1",
        f"Vsense sense_source 0 {vdd - DROP}",
        "Rsense sense_source VS 1k",
        "",
        "* CLOCK AND MODE PINS",
        f"Vclock clock_source 0 pulse(0 {vdd} {FIRST_EDGE} 2n 2n {PERIOD / 2 - 2e-9} {PERIOD})",
        "Rclock clock_source CLK 50",
        "Vtest test_source 0 0",
        "Rtest test_source TEST 1k",
        *pins("trim", 6),
        "",
        "* DAC REFERENCES",
        "* The reference cells alone stand for the DACs, whose switched-off arrays would triple the run time.",
        *[f"Xcoarse_reference{index} IREF IREF VCN rail 0 dac_coarse_unit" for index in range(2)],
        *[f"Xfine_reference{index} IFINE IFINE VCN rail 0 dac_fine_unit" for index in range(8)],
        "",
        "* BLOCKS",
        "Xbias rail 0 IREF VCN IFINE ITAIL ITRIM bias",
        "Xmux rail 0 VS VL TEST IREF INP INN inmux",
        f"Xcmp rail 0 INP INN CLK TEST {trims} ITAIL ITRIM DEC cmp_core",
        "Xcounter DEC 0 0 rail rail DEC_B sky130_fd_sc_hd__inv_1",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Core:
    def __init__(self, session):
        self.session, self.vdd = session, TRIM_VDD

    def conditions(self, vdd, temp):
        self.session.command(f"option temp={temp}")
        self.session.command(f"alter vsupply dc = {vdd}")
        self.session.command(f"alter @vclock[pulse] = [ 0 {vdd} {FIRST_EDGE} 2n 2n {PERIOD / 2 - 2e-9} {PERIOD} ]")
        self.vdd = vdd
        self.differential(0.0)

    def mode(self, test):
        self.session.command(f"alter vtest dc = {self.vdd if test else 0}")

    def code(self, value):
        for bit in range(6):
            self.session.command(f"alter vtrim{bit} dc = {self.vdd if value >> bit & 1 else 0}")

    def differential(self, volts):
        self.session.command(f"alter vload dc = {self.vdd - DROP}")
        self.session.command(f"alter vsense dc = {self.vdd - DROP + volts}")

    def clocks(self, count):
        """DEC in the low half of each clock."""
        self.session.command(f"tran 50n {FIRST_EDGE + count * PERIOD}")
        at = [FIRST_EDGE + (index + 0.9) * PERIOD for index in range(count)]
        return [logic_level(volts, self.vdd) for volts in sample(self.session.vector("time"), self.session.vector("dec"), at)]

    def trial(self, code, votes):
        self.code(code)
        return self.clocks(votes)

    def decide(self, volts):
        self.differential(volts)
        return self.clocks(1)[0]

    def offset(self, expected=0.0):
        """Bisection in a narrow window about the expected offset, widened until the decision flips inside it."""
        window = WINDOW
        while True:
            low, high = expected - window, expected + window
            if self.decide(low) == 0 and self.decide(high) == 1:
                return bisect(self.decide, low, high, RESOLUTION)
            if window >= WIDEST:
                raise TrimError(f"the decision does not flip within {WIDEST * 1e3:g} mV of {expected * 1e3:.3g} mV")
            window *= 4


def main():
    settings = environment()
    folder = Path(settings["dir"])
    corner_vdd = float(settings["vdd"])
    (folder / "trim.sp").write_text(deck(settings))
    with Session(folder / "trim.sp", log=folder / "ngspice.log") as session:
        core = Core(session)
        session.command("save dec")

        # PRODUCTION SEARCH IN TEST MODE
        core.conditions(TRIM_VDD, TRIM_TEMP)
        core.mode(test=True)
        code = search(core.trial, votes=VOTES)
        core.mode(test=False)
        core.code(code)
        print(f"trim_code = {code}")

        # OFFSET AT 27 C OVER THE SUPPLY RANGE
        trimmed = {}
        for vdd in sorted(SUPPLIES, key=lambda volts: abs(volts - TRIM_VDD)):
            core.conditions(vdd, TRIM_TEMP)
            trimmed[vdd] = core.offset(trimmed.get(TRIM_VDD, 0.0))
            print(f"offset at {vdd:g} V, 27 C: {trimmed[vdd] * 1e3:+.4f} mV")
            print(f"offset_27c_mv = {abs(trimmed[vdd]) * 1e3:.4f}")

        # OFFSET OVER TEMPERATURE AT THE CORNER SUPPLY
        nearest = min(trimmed, key=lambda volts: abs(volts - corner_vdd))
        for temp in TEMPERATURES:
            core.conditions(corner_vdd, temp)
            found = core.offset(trimmed[nearest])
            print(f"offset at {corner_vdd:g} V, {temp:g} C: {found * 1e3:+.4f} mV")
            print(f"offset_temp_mv = {abs(found) * 1e3:.4f}")

        # TRIM SPAN AT 27 C AND 1.8 V
        core.conditions(TRIM_VDD, TRIM_TEMP)
        ends = []
        for value in (0, 63):
            core.code(value)
            ends.append(core.offset(trimmed[TRIM_VDD] - (value - code) * STEP))
        bottom, top = ends
        span = abs(top - bottom) / 2
        print(f"offset at codes 0 and 63: {bottom * 1e3:+.4f} mV, {top * 1e3:+.4f} mV")
        print(f"span_mv = {span * 1e3:.4f}")
        print(f"step_mv = {2 * span / 63 * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, SettlingError, TrimError) as error:
        sys.exit(f"trim: {error}")
