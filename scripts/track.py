"""Load step of the whole circuit at one corner, after the production trim at 27 C and 1.8 V in the same session."""

import os
import sys
from pathlib import Path

from bench_parts import environment, pins, reference_source
from ngspice_session import Session, SimulationError, sample
from settling import SettlingError, logic_level, settle, word
from trim_search import TrimError, search

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1e-6
FIRST_EDGE = 0.1e-6          # first rising clock edge
RAMP = 10e-6                 # supply ramp, shows start-up
RESET = 10.7e-6              # RST_N released
STEP = 15.3e-6               # load step starts, between clock edges
STEP_RISE = 100e-9
LOAD = 0.150                 # A
TARGET = 150                 # uA of sense current at balance
CLOCKS = 45                  # clocks after the step
TRIM_TEMP, TRIM_VDD = 27.0, 1.8
TRIM_VOTES = 1               # the simulation is noise-free, so one decision is the majority of any number
GAIN_CODE = 152


def deck(settings):
    vdd = float(settings["vdd"])
    cells = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    ports = " ".join([f"FCODE{bit}" for bit in range(8)] + [f"TRIM{bit}" for bit in range(6)] + [f"CODE{bit}" for bit in range(8)])
    lines = [
        "* ragtrack load step",
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".include {ROOT}/cells/ragtrack.spice",
        f".include {ROOT}/build/ragtrack_ctrl.spice",
        f".include {cells}",
        ".option klu",
        "",
        "* SUPPLY, 0.2 OHM AND 2 NH",
        f"Vsupply source 0 pulse(0 {vdd} 0 {RAMP} {RAMP} 1 2)",
        "Rsupply source supply_mid 0.2",
        "Lsupply supply_mid rail 2n",
        "",
        "* LOAD SWITCH AND REPLICA",
        "Rswitch rail VL 1",
        "Rreplica rail VS 1k",
        f"Iload VL 0 pwl(0 0 {STEP} 0 {STEP + STEP_RISE} {LOAD})",
        "",
        "* REFERENCE CURRENT",
        *reference_source(),
        "",
        "* CLOCK, RESET AND MODE PINS",
        f"Vclock clock_source 0 pulse(0 {vdd} {FIRST_EDGE} 2n 2n {PERIOD / 2 - 2e-9} {PERIOD})",
        "Rclock clock_source CLK 50",
        f"Vreset reset_source 0 pwl(0 0 {RESET} 0 {RESET + 2e-9} {vdd})",
        "Rreset reset_source RST_N 1k",
        "Vtest test_source 0 0",
        "Rtest test_source TEST 1k",
    ]
    lines += pins("fcode", 8) + pins("trim", 6)
    lines += [
        "",
        "* OUTPUT LOADS",
        *[f"Ccode{bit} CODE{bit} 0 20f" for bit in range(8)],
        "Crange RANGE 0 20f",
        "Covr OVR 0 20f",
        "Cdout DOUT 0 20f",
        "",
        f"Xchip rail 0 IREF CLK RST_N VS VL TEST {ports} RANGE OVR DOUT ragtrack",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Chip:
    def __init__(self, session, vdd):
        self.session, self.vdd = session, vdd

    def supply(self, vdd, ramp):
        start = 0 if ramp else vdd
        self.session.command(f"alter @vsupply[pulse] = [ {start} {vdd} 0 {RAMP} {RAMP} 1 2 ]")
        self.session.command(f"alter @vclock[pulse] = [ 0 {vdd} {FIRST_EDGE} 2n 2n {PERIOD / 2 - 2e-9} {PERIOD} ]")
        self.session.command(f"alter @vreset[pwl] = [ 0 0 {RESET} 0 {RESET + 2e-9} {vdd} ]")
        self.vdd = vdd

    def drive(self, name, width, value):
        for bit in range(width):
            self.session.command(f"alter v{name}{bit} dc = {self.vdd if value >> bit & 1 else 0}")

    def level(self, name, at):
        return [logic_level(volts, self.vdd) for volts in sample(self.session.vector("time"), self.session.vector(name), at)]

    def decisions(self, code, votes):
        """DOUT in the low half of each clock, in test mode with the supply steady."""
        self.drive("trim", 6, code)
        self.session.command(f"tran 50n {FIRST_EDGE + votes * PERIOD}")
        return self.level("dout", [FIRST_EDGE + (index + 0.9) * PERIOD for index in range(votes)])


def main():
    settings = environment()
    folder = Path(settings["dir"])
    corner_vdd, corner_temp = float(settings["vdd"]), float(settings["temp"])
    (folder / "track.sp").write_text(deck(settings))
    with Session(folder / "track.sp", log=folder / "ngspice.log") as session:
        chip = Chip(session, corner_vdd)
        session.command("save " + " ".join(["rail", "vs", "dout", *(f"code{bit}" for bit in range(8))]))

        # TRIM AT 27 C AND 1.8 V
        session.command(f"option temp={TRIM_TEMP}")
        chip.supply(TRIM_VDD, ramp=False)
        session.command(f"alter vtest dc = {TRIM_VDD}")
        code = search(chip.decisions, votes=TRIM_VOTES)
        print(f"trim_code = {code}")

        # DAC GAIN FROM IREF AT THE CORNER
        session.command(f"option temp={corner_temp}")
        chip.supply(corner_vdd, ramp=False)
        session.command(f"alter vtest dc = {corner_vdd}")
        chip.drive("trim", 6, code)
        chip.drive("fcode", 8, GAIN_CODE)
        session.command("tran 50n 3u")
        current = (sample(session.vector("time"), session.vector("rail"), [3e-6])[0]
                   - sample(session.vector("time"), session.vector("vs"), [3e-6])[0]) / 1e3
        print(f"gain_error_pct = {(current / (GAIN_CODE * 1e-6) - 1) * 100:.4f}")

        # LOAD STEP
        chip.drive("fcode", 8, 0)
        session.command("alter vtest dc = 0")
        chip.supply(corner_vdd, ramp=True)
        end = STEP + (CLOCKS + 1) * PERIOD
        session.command(f"tran 50n {end}")
        edges = [FIRST_EDGE + PERIOD / 2 + index * PERIOD for index in range(int(end / PERIOD) + 1)]
        readings = [edge + 0.9 * PERIOD for edge in edges if edge + 0.9 * PERIOD < end]
        bits = [chip.level(f"code{bit}", readings) for bit in range(8)]
        codes = [word([bits[bit][index] for bit in range(8)]) for index in range(len(readings))]
        after = [code for reading, code in zip(readings, codes) if reading - 0.9 * PERIOD > STEP]
        before = [code for reading, code in zip(readings, codes) if RESET + 2 * PERIOD < reading < STEP]
        for index, code in enumerate(after, 1):
            print(f"clock {index:2d}  code {code:3d}")
        print(f"idle_code_max = {max(before)}")
        clocks, error = settle(after, TARGET)
        print(f"settle_clocks = {clocks}")
        print(f"error_lsb = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, SettlingError, TrimError) as error:
        sys.exit(f"track: {error}")
