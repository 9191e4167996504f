import os
import resource
import sys
from contextlib import contextmanager
from pathlib import Path

from bench_parts import environment, half_pins, netlist_copy, pins, reference_source
from model_parts import (RAMP_GRID, ModelError, bands, code_difference, code_errors, codes_at, comparator, dac_currents,
                         parameters, ramp, run_model, worst_error, write_profile)
from ngspice_session import Session, SimulationError, sample
from settling import SettlingError, bad_steps, count, logic_level, settle, word
from trim import Bench, DEC_LOAD, Search, TRIM_PINS
from trim import deck as search_deck
from trim_search import TrimError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1e-6
FIRST_EDGE = 0.1e-6          # first rising clock edge after the supply is up
RAMP = 2e-6                  # supply ramp, shows start-up
RESET = 2.7e-6               # RST_N released, after the first falling edge
STEP = 7.3e-6                # load step starts, between clock edges
STEP_RISE = 100e-9
LOAD = 0.150                 # A
TARGET = 150                 # uA of sense current at balance
CLOCKS = 45                  # clocks after the step, five past the settling row's 40
TRIM_TEMP, TRIM_VDD = 27.0, 1.8
TRIM_VOTES = 1               # the simulation is noise-free, so one decision is the majority of any number
GAIN_CODE = 152
GAIN_CURRENT = 156e-6        # A, code 152 and its range's half-LSB unit
MAX_STEP = "50n"
SUPPLY = ["Rsupply source supply_mid 0.2", "Lsupply supply_mid rail 2n"]

# LOGIC VIEWS
# The co-simulated logic keeps its port cells (the drivers of C and F, and the buffer on DEC) on the extracted
# kit cells, so both views include those. At tt the step runs on both and every reading must agree, and the other
# corners and the mismatch samples co-simulate, which costs about a fifth of the transistors' CPU time.
LOGIC = {"transistors": "build/ragtrack_ctrl.spice", "cosim": "build/cosim/ragtrack_ctrl.spice"}
LOGIC_NAMES = {"transistors": "logic on transistors", "cosim": "co-simulated logic"}
COSIM_IMAGE = "build/cosim/ragtrack_ctrl_digital.vvp"   # from the project root, as the co-simulated netlist names it
TRANSISTOR_CORNERS = ("tt",)

# MISMATCH SAMPLES
# A sample only bears on the settled error, so it enters tracking from test mode a few codes below the balance.
START_CODE = 136
TEST_END = STEP + 1.0e-6     # TEST falls in the high half of a clock, after the step
SAMPLE_CLOCKS = 12           # clocks after TEST falls

# MODEL RAMP
# The model's code error over a ramp to full scale and back, 0.04 uA of sense current a clock.
LINEARITY_CLOCKS = 6200      # each way

# SEARCH DECK
# The search runs on the analog blocks alone, in the order of cells/ragtrack.spice with both DAC arrays whole,
# because ngspice draws mismatch device by device in netlist order. Each device then has the draw it has in the
# whole circuit. The DAC switch gates come from pins, which are low during the search, and the logic's port
# buffer on DEC stands for the logic.
SEARCH_BLOCKS = [
    "* BLOCKS IN THE ORDER OF THE TOP LEVEL",
    *pins("c", 5),
    *pins("f", 3),
    *half_pins(),
    "Xbias rail 0 IREF VCN IFINE ITAIL ITRIM bias",
    "Xcoarse rail 0 IREF VCN VS C0 C1 C2 C3 C4 COARSE_HALF dac_coarse",
    "Xfine rail 0 IFINE VCN VS F0 F1 F2 FINE_HALF dac_fine",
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
        "Vtest test_source 0 pwl(0 0 1 0 2 0)",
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


def readings(clocks=CLOCKS):
    """Reading times at 0.9 of each clock from its falling edge: idle clocks, the clock across the step, and the
    given number of clocks after it, with the number of falling edges up to the last reading."""
    edges = [RAMP + FIRST_EDGE + PERIOD / 2 + index * PERIOD for index in range(int(STEP / PERIOD) + clocks)]
    idle = [edge + 0.9 * PERIOD for edge in edges if RESET + 2 * PERIOD < edge + 0.9 * PERIOD < STEP]
    between = [edge + 0.9 * PERIOD for edge in edges if STEP < edge + 0.9 * PERIOD and edge < STEP]
    after = [edge + 0.9 * PERIOD for edge in edges if edge > STEP][:clocks]
    return len(edges), idle, between, after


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

    def test(self, high_until=None):
        """TEST high throughout, low throughout, or high until a moment in seconds."""
        vdd = self.vdd
        points = [0, vdd, 1, vdd, 2, vdd] if high_until == "always" else [0, 0, 1, 0, 2, 0] if high_until is None \
            else [0, vdd, high_until, vdd, high_until + 2e-9, 0]
        self.session.command(f"alter @vtest[pwl] = [ {' '.join(f'{point:g}' for point in points)} ]")

    def drive(self, name, width, value):
        for bit in range(width):
            self.session.command(f"alter v{name}{bit} dc = {self.vdd if value >> bit & 1 else 0}")

    def level(self, name, at):
        return [logic_level(volts, self.vdd) for volts in sample(self.session.vector("time"), self.session.vector(name), at)]

    def codes(self, at):
        return [word(bits) for bits in self.bits("code", 8, at)]

    def counts(self, at):
        """The count on the DAC's switch gates, which CODE hides in the bobble."""
        return [count(coarse, fine) for coarse, fine in zip(self.bits("xchip.c", 5, at), self.bits("xchip.f", 3, at))]

    def bits(self, name, width, at):
        levels = [self.level(f"{name}{bit}", at) for bit in range(width)]
        return [[levels[bit][index] for bit in range(width)] for index in range(len(at))]


SAVED = ["rail", "vs", "dout", *(f"code{bit}" for bit in range(8)), *(f"xchip.c{bit}" for bit in range(5)),
         *(f"xchip.f{bit}" for bit in range(3))]


@contextmanager
def searched(settings, folder, netlist):
    """The search deck's session and bench, after the production trim search at 27 C and 1.8 V, and its code."""
    (folder / "search.sp").write_text(search_deck(settings, netlist, SUPPLY, SEARCH_BLOCKS))
    with Session(folder / "search.sp", log=folder / "search.log") as session:
        bench = Bench(session)
        session.command("save dec vs")
        session.command("option klu")
        bench.conditions(TRIM_VDD, TRIM_TEMP)
        search = Search(TRIM_VOTES)
        bench.run(search)
        yield session, bench, search.steps.code


def block_results(settings, folder, netlist, nominal):
    """Trim code, and at the nominal run the comparator's and the DAC's figures for the model, from the search deck."""
    vdd, temp = float(settings["vdd"]), float(settings["temp"])
    started = cpu_seconds()
    with searched(settings, folder, netlist) as (session, bench, code):
        searched_at = session.iterations()
        print(f"trim_code = {code}")
        print(f"cpu of the trim search: {cpu_seconds() - started:.0f} s and {searched_at} iterations in {bench.decisions} decisions")
        if not nominal:
            return code, None
        started = cpu_seconds()
        found = comparator(bench, code, vdd, temp)
        currents = dac_currents(bench, vdd, temp)
        print(f"cpu of the offsets, decision time and DAC operating points: {cpu_seconds() - started:.0f} s and "
              f"{session.iterations() - searched_at} iterations")
    return code, parameters(folder, vdd, currents, found)


def gain(session, chip, code, vdd, temp):
    """DAC gain from IREF at the corner, from an operating point with the DAC code on FCODE through the test mux, which
    selects the half-LSB unit of the code's range as tracking does."""
    session.command(f"option temp={temp}")
    chip.supply(vdd, ramp=False)
    chip.test("always")
    chip.drive("trim", 6, code)
    chip.drive("fcode", 8, GAIN_CODE)
    session.command("op")
    current = (session.vector("rail")[0] - session.vector("vs")[0]) / 1e3
    print(f"gain_error_pct = {(current / GAIN_CURRENT - 1) * 100:.4f}")


def load_step(session, chip, vdd, end, test_end=None):
    """One transient from the supply ramp through the load step, with TEST high until test_end where given, and the
    CPU seconds and iterations of its ramp, of its clocks before the step and of the rest."""
    chip.drive("fcode", 8, START_CODE if test_end else 0)
    chip.supply(vdd, ramp=True)
    chip.test(test_end)
    phases, profile = [("ramp", RAMP), ("reset and idle clocks", STEP), ("step", end + 20e-9)], []
    for index, (name, until) in enumerate(phases):
        started, counted = cpu_seconds(), session.iterations()
        session.command("delete all")
        if index < len(phases) - 1:
            session.command(f"stop when time > {until}")
        session.command(f"tran 50n {phases[-1][1]} 0 {MAX_STEP}" if index == 0 else "resume")
        profile.append((name, cpu_seconds() - started, session.iterations() - counted))
    return profile


def tracked(settings, folder, netlist, code, logic, test_end=None):
    """The whole circuit from the supply ramp through the load step, with the codes and counts of every reading."""
    vdd, temp = float(settings["vdd"]), float(settings["temp"])
    edges, idle, between, after = readings(SAMPLE_CLOCKS + 1 if test_end else CLOCKS)
    if test_end:
        after = [moment for moment in after if moment > test_end + PERIOD / 2][:SAMPLE_CLOCKS]
    # d_cosim waits for ever when Icarus can't open its image, so a missing image fails here.
    if logic == "cosim" and not Path(COSIM_IMAGE).is_file():
        raise FileNotFoundError(f"{COSIM_IMAGE} is missing below {Path.cwd()}, and make logic builds it")
    path = folder / f"track_{logic}.sp"
    path.write_text(deck(settings, netlist, logic))
    with Session(path, log=folder / f"ngspice_{logic}.log") as session:
        chip = Chip(session, vdd)
        session.command("save " + " ".join(SAVED))

        # d_cosim holds its outputs at 0 in an operating point, and Icarus runs once a process, so the
        # co-simulated logic leaves the gain out and keeps Icarus for the step.
        if logic == "transistors" and not test_end:
            gain(session, chip, code, vdd, temp)
        session.command(f"option temp={temp}")
        chip.drive("trim", 6, code)
        profile = load_step(session, chip, vdd, after[-1], test_end)
        moments = idle + between + after
        found = {"codes": chip.codes(moments), "counts": chip.counts(moments)}
    for name, cpu, iterations in profile:
        print(f"cpu of the {name}, {LOGIC_NAMES[logic]}: {cpu:.0f} s and {iterations} iterations")
    print(f"cpu of the load step, {LOGIC_NAMES[logic]}: {sum(row[1] for row in profile):.0f} s and "
          f"{sum(row[2] for row in profile)} iterations for {len(after)} clocks after the step")
    first = len(idle) + len(between)
    return edges, idle, after, found["codes"], found["counts"], first


def model_linearity(folder, model_file, clocks=LINEARITY_CLOCKS):
    """The model's readings on a ramp through both ranges and back from the step time, as code_errors gives them."""
    profile = ramp(STEP, clocks)
    path = Path(folder) / f"ramp_{clocks}.txt"
    write_profile(path, profile)
    count = round((profile[-1][0] - RAMP - FIRST_EDGE) / PERIOD)
    return code_errors(run_model(folder, model_file, path, count, RAMP + FIRST_EDGE, RESET, RAMP_GRID), STEP)


def disagreements(first, second):
    """Readings on which two runs differ in CODE or in the count, from (codes, counts) of each."""
    if len(first[0]) != len(second[0]) or len(first[1]) != len(second[1]) or len(first[0]) != len(first[1]):
        raise SettlingError("the two runs hold different numbers of readings")
    return sum(code != other_code or held != other_held
               for code, held, other_code, other_held in zip(*first, *second))


def main():
    settings = environment()
    folder = Path(settings["dir"])
    nominal = not os.environ.get("SIGNOFF_SEED")
    transistors = nominal and os.environ.get("SIGNOFF_CORNER") in TRANSISTOR_CORNERS
    netlist, dropped = netlist_copy(settings, folder)
    print(f"shorted dummies left out: {dropped}")

    # TRIM AT 27 C AND 1.8 V, AND BLOCK FIGURES AT THE CORNER
    # libngspice holds one circuit a process, so the search session closes before the whole circuit loads.
    code, model_file = block_results(settings, folder, netlist, nominal)

    # MISMATCH SAMPLE FROM TEST MODE
    if not nominal:
        _, _, _, codes, counts, first = tracked(settings, folder, netlist, code, "cosim", TEST_END)
        for index, (value, held) in enumerate(zip(codes[first:], counts[first:]), 1):
            print(f"clock {index:2d}  code {value:3d}  count {held:3d}")
        print(f"bad_steps = {bad_steps(counts[first:], codes[first:])}")
        clocks, error = settle(codes[first:], TARGET)
        print(f"clocks to the band from code {START_CODE} in test mode: {clocks}")
        print(f"error_lsb = {error:.4f}")
        return

    # LOAD STEP ON TRANSISTORS, WITH THE LOGIC IN ICARUS AWAY FROM TT
    edges, idle, after, codes, counts, first = tracked(settings, folder, netlist, code, "transistors" if transistors else "cosim")
    if transistors:
        _, _, _, cosim_codes, cosim_counts, _ = tracked(settings, folder, netlist, code, "cosim")
        for index, (value, held) in enumerate(zip(cosim_codes, cosim_counts)):
            if (value, held) != (codes[index], counts[index]):
                print(f"reading {index + 1}: code {value} and count {held} co-simulated, {codes[index]} and {counts[index]} on transistors")
        print(f"cosim_diff_clocks = {disagreements((codes, counts), (cosim_codes, cosim_counts))}")

    # MODEL ON THE SAME STEP
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    write_profile(folder / "step.txt", [(0.0, 0.0), (STEP, 0.0), (STEP + STEP_RISE, LOAD)])
    model = codes_at(run_model(folder, model_file, folder / "step.txt", edges, RAMP + FIRST_EDGE, RESET), after)
    ramp_bands = bands(model_linearity(folder, model_file))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu of the model on the step and the ramp: {used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime:.1f} s in Icarus")

    transistor_codes = codes[first:]
    for index, (value, held, ours) in enumerate(zip(transistor_codes, counts[first:], model), 1):
        print(f"clock {index:2d}  code {value:3d}  count {held:3d}  model {ours:3d}")
    print(f"idle_code_max = {max(codes[:len(idle)])}")
    print(f"bad_steps = {bad_steps(counts, codes)}")
    clocks, error = settle(transistor_codes, TARGET)
    print(f"settle_clocks = {clocks}")
    print(f"error_lsb = {error:.4f}")
    print(f"code_diff_lsb = {code_difference(model, transistor_codes):.4f}")
    for name in ("fine", "coarse"):
        print(f"model ramp, {name} range: error from {ramp_bands[name][0]:+.4f} to {ramp_bands[name][1]:+.4f} LSB")
    print(f"ramp_error_lsb = {worst_error(ramp_bands):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, SimulationError, SettlingError, TrimError, FileNotFoundError, ValueError) as error:
        sys.exit(f"track: {error}")
