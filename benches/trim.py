import math
import sys
import time
from pathlib import Path

from bench_parts import environment, netlist_copy, reference_source
from ngspice_session import Session, SimulationError, sample
from settling import SettlingError, logic_level
from trim_search import Approximation, CodeSearch, Flip, TrimError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1e-6
FIRST_EDGE = 0.1e-6
STEP = 50e-9                 # largest time step, at most the time from READ to APPLY
READ = 0.45e-6               # DEC is read this long after each rising edge
APPLY = 0.55e-6              # and the inputs of the next clock move this long after it, with the latch in reset
EDGE = 2e-9
TRIM_TEMP, TRIM_VDD = 27.0, 1.8
SUPPLIES = (1.62, 1.98)
COLD, HOT = -40.0, 125.0
DROP = 0.15                  # input common mode below VDD, the 150 mA point
RESOLUTION = 10e-6           # offsets at 27 C, against their limit of 0.3 mV
TEMP_RESOLUTION = 40e-6      # offsets at -40 C and 125 C, against 1 mV (stretch) and 2 mV
END_RESOLUTION = 160e-6      # offsets at codes 0 and 63, about 11 mV, against a span of at least 10 mV
WIDEST = 40e-3
TRIM_STEP = 0.365e-3         # expected trim step, a higher code lowers the offset
VOTES = 1                    # noise-free simulation, so one decision stands for the production majority

# HALF WINDOWS ABOUT EACH GUESS
# A flip outside its window costs a new transient with a window four times as wide.
TRIMMED_WINDOW = 0.24e-3
FIRST_SUPPLY_WINDOW = 40e-6
SECOND_SUPPLY_WINDOW = 20e-6
COLD_WINDOW = 0.16e-3
HOT_WINDOW = 0.16e-3
NEAR_END_WINDOW = 0.64e-3
FAR_END_WINDOW = 0.32e-3

# DRIFT GUESSES
# The trim voltage follows temperature, so the drift is roughly in proportion to the untrimmed offset,
# (code - 31.5) steps. Both figures come from the first runs of this bench at tt, ss_cold and ff_hot.
COLD_SLOPE = 0.13            # drift from 27 C to -40 C over the untrimmed offset
HOT_RATIO = -1.75            # drift from 27 C to 125 C over the drift from 27 C to -40 C


# SUPPLY AND BLOCKS OF THE TRIM BENCH
TRIM_PINS = " ".join(f"TRIM{bit}" for bit in range(6))
SUPPLY = ["Rsupply source rail 0.2"]
DEC_LOAD = "Xcounter DEC 0 0 rail rail DEC_B sky130_fd_sc_hd__buf_2"  # port buffer of the routed logic
BLOCKS = [
    "* DAC REFERENCES",
    "* The reference cells alone stand for the DACs, whose switched-off arrays would triple the run time.",
    *[f"Xcoarse_reference{index} IREF IREF VCN rail 0 dac_coarse_unit" for index in range(2)],
    *[f"Xfine_reference{index} IFINE IFINE VCN rail 0 dac_fine_unit" for index in range(8)],
    "",
    "* BLOCKS",
    "Xbias rail 0 IREF VCN IFINE ITAIL ITRIM bias",
    "Xmux rail 0 VS VL TEST IREF INP INN inmux",
    f"Xcmp rail 0 INP INN CLK TEST {TRIM_PINS} ITAIL ITRIM DEC cmp_core",
    DEC_LOAD,
]


def deck(settings, netlist, supply=SUPPLY, blocks=BLOCKS):
    """The comparator in test and normal mode, behind the given rail feed, with the given blocks and DEC load."""
    cells = ROOT / "build" / "stdcells.spice"
    if not cells.is_file():
        raise SimulationError("build/stdcells.spice is missing, and make logic extracts it")
    vdd = TRIM_VDD
    lines = [
        "* ragtrack comparator trim",
        f".include {settings['header']}",
        f".include {netlist}",
        f".include {cells}",
        "",
        "* SUPPLY AND REFERENCE",
        f"Vsupply source 0 {vdd}",
        *supply,
        *reference_source(),
        "",
        "* SENSE AND LOAD NODES",
        "* The sense, test and trim sources are external, and the bench sets each clock's inputs from the last decision.",
        f"Vload load_source 0 {vdd - DROP}",
        "Rload load_source VL 1",
        "Vsense sense_source 0 external",
        "Rsense sense_source VS 1k",
        "",
        "* CLOCK AND MODE PINS",
        f"Vclock clock_source 0 pulse(0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "Rclock clock_source CLK 50",
        "Vtest test_source 0 external",
        "Rtest test_source TEST 1k",
        *[f"Vtrim{bit} trim_source{bit} 0 external\nRtrim{bit} trim_source{bit} TRIM{bit} 1k" for bit in range(6)],
        "",
        *blocks,
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Search:
    """The production search in test mode, with the differential input at zero."""

    def __init__(self, votes):
        self.steps = CodeSearch(votes)
        self.pending = []

    def setting(self):
        code = self.steps.trial()
        return None if code is None else (True, code, 0.0)

    def remaining(self):
        return self.steps.remaining() - len(self.pending)

    def record(self, decision):
        self.pending.append(decision)
        if len(self.pending) == self.steps.votes:
            self.steps.record(self.pending)
            self.pending = []


class Offset:
    """The input offset in normal mode at one trim code. The code and the guess may be functions of earlier results."""

    def __init__(self, code, guess, window, resolution=RESOLUTION):
        self.code, self.guess, self.window, self.resolution = code, guess, window, resolution
        self.flip = None

    def setting(self):
        if self.flip is None:
            self.code = self.code() if callable(self.code) else self.code
            guess = self.guess() if callable(self.guess) else self.guess
            self.flip = Flip(guess, self.window, self.resolution, WIDEST)
        volts = self.flip.trial()
        return None if volts is None else (False, self.code, volts)

    def remaining(self):
        return Approximation.count(2 * self.window, self.resolution) if self.flip is None else self.flip.remaining()

    def record(self, decision):
        self.flip.record(decision)

    def result(self):
        return self.flip.result()


class Bench:
    """One decision a clock inside a running transient.

    DEC is read at READ after each rising edge, the job in hand records it, and the sources move to the next
    setting at APPLY. A transient lasts as many clocks as the jobs plan, and a job that needs more, such as an
    offset whose window is widened, goes on in a new transient from a fresh operating point.
    """

    def __init__(self, session):
        self.session, self.vdd, self.drop = session, TRIM_VDD, DROP
        self.transients = self.decisions = 0
        self.settings, self.taken, self.queue, self.clocks, self.last, self.carry = [], [], [], 0, None, None
        session.source, session.listener = self.level, self.point

    def conditions(self, vdd, temp, drop=DROP):
        """Supply, temperature and the input common mode below VDD."""
        self.session.command(f"option temp={temp}")
        self.session.command(f"alter vsupply dc = {vdd}")
        self.session.command(f"alter @vclock[pulse] = [ 0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD} ]")
        self.session.command(f"alter vload dc = {vdd - drop}")
        self.vdd, self.drop = vdd, drop

    def run(self, *jobs):
        self.queue = list(jobs)
        setting = self.next_setting()
        while setting is not None:
            setting = self.transient(setting)

    def next_setting(self):
        while self.queue:
            setting = self.queue[0].setting()
            if setting is not None:
                return setting
            self.queue.pop(0)
        return None

    def transient(self, setting):
        self.clocks = max(1, sum(job.remaining() for job in self.queue))
        self.settings, self.taken, self.last, self.carry = [self.levels(setting)], [], None, None
        self.session.command(f"tran {STEP} {FIRST_EDGE + self.clocks * PERIOD} 0 {STEP}")
        self.transients += 1
        self.decisions += len(self.taken)
        if len(self.taken) != self.clocks:
            raise TrimError(f"{len(self.taken)} decisions were read in a transient of {self.clocks} clocks")

        # DECISIONS HELD THROUGH THE LOW HALF
        at = [FIRST_EDGE + (index + 0.9) * PERIOD for index in range(self.clocks)]
        held = [logic_level(volts, self.vdd) for volts in sample(self.session.vector("time"), self.session.vector("dec"), at)]
        if held != self.taken:
            raise TrimError(f"DEC read {self.taken} after the rising edges and {held} in the low halves")
        return self.carry

    def point(self, values):
        now, dec = values["time"], values["dec"]
        index = len(self.taken)
        read = FIRST_EDGE + index * PERIOD + READ
        if index < self.clocks and now >= read and self.last is not None:
            before, volts = self.last
            share = (read - before) / (now - before) if now > before else 1.0
            decision = logic_level(volts + share * (dec - volts), self.vdd)
            self.taken.append(decision)
            if self.queue:
                self.queue[0].record(decision)
            self.carry = self.next_setting()
            self.settings.append(self.levels(self.carry) if self.carry else self.settings[-1])
        self.last = (now, dec)

    def levels(self, setting):
        test, code, differential = setting
        levels = {"vsense": self.vdd - self.drop + differential, "vtest": self.vdd if test else 0.0}
        levels.update({f"vtrim{bit}": self.vdd if code >> bit & 1 else 0.0 for bit in range(6)})
        return levels

    def level(self, name, now):
        clock = 0 if now < FIRST_EDGE + APPLY else math.floor((now - FIRST_EDGE - APPLY) / PERIOD) + 1
        if clock >= len(self.settings):
            raise SimulationError(f"the inputs of clock {clock + 1} were asked for at {now:g} s, before its setting was known")
        if name not in self.settings[clock]:
            raise SimulationError(f"the bench drives no external source {name}")
        volts = self.settings[clock][name]
        share = (now - FIRST_EDGE - (clock - 1) * PERIOD - APPLY) / EDGE if clock else 1.0
        if share >= 1.0:
            return volts
        earlier = self.settings[clock - 1][name]
        return earlier + (volts - earlier) * max(0.0, share)


def main():
    settings = environment()
    folder = Path(settings["dir"])
    corner_vdd = float(settings["vdd"])
    netlist, dropped = netlist_copy(settings, folder)
    print(f"shorted dummies left out: {dropped}")
    (folder / "trim.sp").write_text(deck(settings, netlist))
    with Session(folder / "trim.sp", log=folder / "ngspice.log") as session:
        bench = Bench(session)
        session.command("save dec")

        # KLU loads and solves this deck in about two thirds of the time of the default sparse solver.
        session.command("option klu")

        # SEARCH, TRIMMED OFFSET AND SPAN AT 27 C AND 1.8 V
        # The end of the trim range nearer the found code goes first, and its step places the window of the other end.
        search = Search(VOTES)
        trimmed = Offset(lambda: search.steps.code, 0.0, TRIMMED_WINDOW)

        def near_code():
            return 0 if search.steps.code < 32 else 63

        def far_guess():
            code, near = search.steps.code, near_code()
            step = (near_end.result() - trimmed.result()) / (code - near) if code != near else TRIM_STEP
            return trimmed.result() - (63 - near - code) * step

        near_end = Offset(near_code, lambda: trimmed.result() + (search.steps.code - near_code()) * TRIM_STEP, NEAR_END_WINDOW,
                          END_RESOLUTION)
        far_end = Offset(lambda: 63 - near_code(), far_guess, FAR_END_WINDOW, END_RESOLUTION)
        bench.conditions(TRIM_VDD, TRIM_TEMP)
        bench.run(search, trimmed, near_end, far_end)
        code = search.steps.code
        print(f"trim_code = {code}")

        # OFFSET AT 27 C OVER THE SUPPLY RANGE
        # The second supply's window is placed by a straight line through the first two offsets.
        offsets = {TRIM_VDD: trimmed.result()}
        for vdd, window in zip(SUPPLIES, (FIRST_SUPPLY_WINDOW, SECOND_SUPPLY_WINDOW)):
            if len(offsets) == 1:
                guess = offsets[TRIM_VDD]
            else:
                (near, far) = sorted(offsets, key=lambda volts: abs(volts - vdd))
                guess = offsets[near] + (offsets[near] - offsets[far]) * (vdd - near) / (near - far)
            bench.conditions(vdd, TRIM_TEMP)
            job = Offset(code, guess, window)
            bench.run(job)
            offsets[vdd] = job.result()
        for vdd in (TRIM_VDD, *SUPPLIES):
            print(f"offset at {vdd:g} V, 27 C: {offsets[vdd] * 1e3:+.4f} mV")
            print(f"offset_27c_mv = {abs(offsets[vdd]) * 1e3:.4f}")

        # OFFSET OVER TEMPERATURE AT THE CORNER SUPPLY
        reference = offsets[min(offsets, key=lambda volts: abs(volts - corner_vdd))]
        bench.conditions(corner_vdd, COLD)
        cold = Offset(code, reference + COLD_SLOPE * (code - 31.5) * TRIM_STEP, COLD_WINDOW, TEMP_RESOLUTION)
        bench.run(cold)
        bench.conditions(corner_vdd, HOT)
        hot = Offset(code, reference + (cold.result() - reference) * HOT_RATIO, HOT_WINDOW, TEMP_RESOLUTION)
        bench.run(hot)
        for temp, job in ((COLD, cold), (HOT, hot)):
            print(f"offset at {corner_vdd:g} V, {temp:g} C: {job.result() * 1e3:+.4f} mV")
            print(f"offset_temp_mv = {abs(job.result()) * 1e3:.4f}")

        # TRIM SPAN AT 27 C AND 1.8 V
        bottom, top = (near_end, far_end) if near_code() == 0 else (far_end, near_end)
        span = abs(top.result() - bottom.result()) / 2
        print(f"offset at codes 0 and 63: {bottom.result() * 1e3:+.4f} mV, {top.result() * 1e3:+.4f} mV")
        print(f"span_mv = {span * 1e3:.4f}")
        print(f"step_mv = {2 * span / 63 * 1e3:.4f}")
        print(f"decisions = {bench.decisions}")
        print(f"transients = {bench.transients}")
        print(f"iterations = {session.iterations()}")
        print(f"cpu_s = {time.process_time():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, SettlingError, TrimError, FileNotFoundError, ValueError) as error:
        sys.exit(f"trim: {error}")
