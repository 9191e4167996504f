import argparse
import resource
import sys
from contextlib import contextmanager
from pathlib import Path

from bench_parts import environment, netlist_copy, pins, reference_source
from ngspice_session import Session, SimulationError, sample
from settling import HOLD, SettlingError, bad_steps, logic_level, settle, word
from trim import Bench, DEC_LOAD, Search, TRIM_PINS
from trim import deck as search_deck
from trim_search import TrimError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1e-6
FIRST_EDGE = 0.1e-6          # first rising clock edge after the supply is up
RAMP = 10e-6                 # supply ramp, shows start-up
RESET = 10.7e-6              # RST_N released
STEP = 15.3e-6               # load step starts, between clock edges
STEP_RISE = 100e-9
LOAD = 0.150                 # A
TARGET = 150                 # uA of sense current at balance
CLOCKS = 45                  # most clocks after the step
TRIM_TEMP, TRIM_VDD = 27.0, 1.8
TRIM_VOTES = 1               # the simulation is noise-free, so one decision is the majority of any number
GAIN_CODE = 152
MAX_STEP = "50n"
SUPPLY = ["Rsupply source supply_mid 0.2", "Lsupply supply_mid rail 2n"]
# The co-simulated logic keeps its port cells on the extracted kit cells, so both views include those.
LOGIC = {"transistors": "build/ragtrack_ctrl.spice", "cosim": "build/cosim/ragtrack_ctrl.spice"}

# SEARCH DECK
# The search runs on the analog blocks alone, in the order of cells/ragtrack.spice with both DAC arrays whole,
# because ngspice draws mismatch device by device in netlist order. Each device then has the draw it has in the
# whole circuit. The DAC arrays are off in test mode with FCODE at 0, and the logic's port buffer on DEC stands
# for the logic.
SEARCH_BLOCKS = [
    "* BLOCKS IN THE ORDER OF THE TOP LEVEL",
    "Xbias rail 0 IREF VCN IFINE ITAIL ITRIM bias",
    "Xcoarse rail 0 IREF VCN VS 0 0 0 0 0 dac_coarse",
    "Xfine rail 0 IFINE VCN VS 0 0 0 dac_fine",
    "Xmux rail 0 VS VL TEST IREF INP INN inmux",
    f"Xcmp rail 0 INP INN CLK TEST {TRIM_PINS} ITAIL ITRIM DEC cmp_core",
    DEC_LOAD,
    "Xdecap rail 0 decap",
]


def deck(settings, netlist, logic="transistors"):
    vdd = float(settings["vdd"])
    ports = " ".join([f"FCODE{bit}" for bit in range(8)] + [f"TRIM{bit}" for bit in range(6)] + [f"CODE{bit}" for bit in range(8)])
    lines = [
        "* ragtrack load step",
        f".include {settings['header']}",
        f".include {netlist}",
        f".include {ROOT}/cells/ragtrack.spice",
        f".include {ROOT}/{LOGIC[logic]}",
        f".include {ROOT}/build/stdcells.spice",
        ".option klu noinit",
        "",
        "* SUPPLY, 0.2 OHM AND 2 NH",
        f"Vsupply source 0 pulse(0 {vdd} 0 {RAMP} {RAMP} 1 2)",
        *SUPPLY,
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
        f"Vclock clock_source 0 pulse(0 {vdd} {RAMP + FIRST_EDGE} 2n 2n {PERIOD / 2 - 2e-9} {PERIOD})",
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


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


class Chip:
    def __init__(self, session, vdd):
        self.session, self.vdd = session, vdd

    def supply(self, vdd, ramp):
        """A steady supply with the clock running from FIRST_EDGE, or a ramp with the clock held low until it ends."""
        start, clock = (0, RAMP + FIRST_EDGE) if ramp else (vdd, FIRST_EDGE)
        self.session.command(f"alter @vsupply[pulse] = [ {start} {vdd} 0 {RAMP} {RAMP} 1 2 ]")
        self.session.command(f"alter @vclock[pulse] = [ 0 {vdd} {clock} 2n 2n {PERIOD / 2 - 2e-9} {PERIOD} ]")
        self.session.command(f"alter @vreset[pwl] = [ 0 0 {RESET} 0 {RESET + 2e-9} {vdd} ]")
        self.vdd = vdd

    def drive(self, name, width, value):
        for bit in range(width):
            self.session.command(f"alter v{name}{bit} dc = {self.vdd if value >> bit & 1 else 0}")

    def level(self, name, at):
        return [logic_level(volts, self.vdd) for volts in sample(self.session.vector("time"), self.session.vector(name), at)]

    def codes(self, at):
        bits = [self.level(f"code{bit}", at) for bit in range(8)]
        return [word([bits[bit][index] for bit in range(8)]) for index in range(len(at))]


def load_step(session, chip, readings):
    """Codes at the readings after the step, from one transient that stops once the code has held for HOLD clocks.

    The transient pauses after each reading from the HOLD-th on and is resumed only while the settling count
    still lacks its hold, so a run that settles early skips the clocks that would tell nothing more.
    """
    end = readings[-1] + 20e-9
    codes = []
    for index in range(HOLD - 1, len(readings)):
        session.command("delete all")
        session.command(f"stop when time > {readings[index]}")
        session.command(f"tran 50n {end} 0 {MAX_STEP}" if index == HOLD - 1 else "resume")
        codes = chip.codes(readings[:index + 1])
        try:
            settle(codes, TARGET)
        except SettlingError:
            continue
        break
    session.command("delete all")
    return codes


@contextmanager
def searched(settings, folder, netlist):
    """The search deck's session and bench, after the production trim search at 27 C and 1.8 V, and its code."""
    (folder / "search.sp").write_text(search_deck(settings, netlist, SUPPLY, SEARCH_BLOCKS))
    with Session(folder / "search.sp", log=folder / "search.log") as session:
        bench = Bench(session)
        session.command("save dec")
        session.command("option klu")
        bench.conditions(TRIM_VDD, TRIM_TEMP)
        search = Search(TRIM_VOTES)
        bench.run(search)
        yield session, bench, search.steps.code


def main(argv=None):
    parser = argparse.ArgumentParser(description="The 0 to 150 mA load step on the whole circuit.")
    parser.add_argument("--logic", choices=sorted(LOGIC), default="transistors",
                        help="the routed logic on transistors, or in Icarus behind its port cells")
    options = parser.parse_args(argv)
    settings = environment()
    folder = Path(settings["dir"])
    corner_vdd, corner_temp = float(settings["vdd"]), float(settings["temp"])
    netlist, dropped = netlist_copy(settings, folder)
    print(f"shorted dummies left out: {dropped}")

    # TRIM AT 27 C AND 1.8 V
    # libngspice holds one circuit a process, so the search session closes before the whole circuit loads.
    started = cpu_seconds()
    with searched(settings, folder, netlist) as (session, bench, code):
        iterations = session.iterations()
    print(f"trim_code = {code}")
    cpu = cpu_seconds() - started
    print(f"cpu of the trim search: {cpu:.0f} s and {iterations} iterations in {bench.decisions} decisions")

    (folder / "track.sp").write_text(deck(settings, netlist, options.logic))
    with Session(folder / "track.sp", log=folder / "ngspice.log") as session:
        chip = Chip(session, corner_vdd)
        session.command("save " + " ".join(["rail", "vs", "dout", *(f"code{bit}" for bit in range(8))]))

        # DAC GAIN FROM IREF AT THE CORNER
        # The DAC code comes from FCODE through the test mux alone, so an operating point holds all that the gain needs.
        session.command(f"option temp={corner_temp}")
        chip.supply(corner_vdd, ramp=False)
        session.command(f"alter vtest dc = {corner_vdd}")
        chip.drive("trim", 6, code)
        chip.drive("fcode", 8, GAIN_CODE)
        # d_cosim holds its outputs at 0 in an operating point, and Icarus runs once a process, so the co-simulated
        # logic skips the gain and keeps Icarus for the step.
        if options.logic == "transistors":
            session.command("op")
            current = (session.vector("rail")[0] - session.vector("vs")[0]) / 1e3
            print(f"gain_error_pct = {(current / (GAIN_CODE * 1e-6) - 1) * 100:.4f}")

        # LOAD STEP
        started, counted = cpu_seconds(), session.iterations()
        chip.drive("fcode", 8, 0)
        session.command("alter vtest dc = 0")
        chip.supply(corner_vdd, ramp=True)
        edges = [RAMP + FIRST_EDGE + PERIOD / 2 + index * PERIOD for index in range(int(STEP / PERIOD) + CLOCKS)]
        idle = [edge + 0.9 * PERIOD for edge in edges if RESET + 2 * PERIOD < edge + 0.9 * PERIOD < STEP]
        between = [edge + 0.9 * PERIOD for edge in edges if STEP < edge + 0.9 * PERIOD and edge < STEP]
        after = [edge + 0.9 * PERIOD for edge in edges if edge > STEP][:CLOCKS]
        codes = load_step(session, chip, after)
        before = chip.codes(idle + between)
        for index, code in enumerate(codes, 1):
            print(f"clock {index:2d}  code {code:3d}")
        cpu, iterations = cpu_seconds() - started, session.iterations() - counted
        print(f"cpu of the load step: {cpu:.0f} s and {iterations} iterations for {len(codes)} clocks after the step")
        print(f"idle_code_max = {max(before[:len(idle)])}")
        print(f"bad_steps = {bad_steps(before + codes)}")
        clocks, error = settle(codes, TARGET)
        print(f"settle_clocks = {clocks}")
        print(f"error_lsb = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, SettlingError, TrimError, FileNotFoundError, ValueError) as error:
        sys.exit(f"track: {error}")
