import math
import re
import subprocess
from pathlib import Path

from bench_parts import HALF_PINS
from ngspice_session import crossings
from settling import HANDOVER, SettlingError, lsb
from trim import EDGE, FIRST_EDGE, PERIOD, TRIM_STEP, Offset

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model/tb_ragtrack.sv", ROOT / "model/ragtrack.sv", ROOT / "rtl/ragtrack_ctrl.sv"]
NAMES = ("vdd", "source_ohms", "coarse0", "coarse1", "coarse2", "coarse3", "coarse4", "fine0", "fine1", "fine2",
         "coarse_half", "fine_half", "offset", "test_offset", "decision_ns")
BIT_CODES = {**{f"coarse{bit}": 8 << bit for bit in range(5)}, **{f"fine{bit}": 1 << bit for bit in range(3)}}
HANDOVER_CODE = 16           # the half-LSB unit of the coarse range is on from here up, the fine range's below
CHECK_CODES = (144, 152)     # the bobble of the 150 mA point
SOURCE_OHMS = 0.2            # supply feed of the track bench
OVERDRIVE = 1e-3             # as the decision-time row
OFFSET_WINDOW = 0.64e-3
NEXT_WINDOW = 0.16e-3
RESOLUTION = 10e-6
FULL_SCALE = 0.248           # A, code 248
RAMP_GRID = 100.0            # ns between load updates, which the comparator only samples at its rising edges
READING = re.compile(r"^reading (\d+) ([0-9.]+) (\d+|x) ([01x]) ([01x]) ([01x]) (\S+)$")


class ModelError(RuntimeError):
    pass


# PARAMETERS FROM BLOCK RESULTS

def bit_currents(currents):
    """Coarse and fine bit currents and the two half-LSB units in A, each from the DAC current with that bit or unit
    alone on, less the current with none on (code 0, both half-LSB units off).

    The current with none on is the leakage of the switched-off cells, which every single-bit code holds too. The
    model has no term for it, and summing it with every bit would count it once for each bit that is on.
    """
    for code in (0, *BIT_CODES.values(), *HALF_PINS):
        if code not in currents:
            raise ModelError(f"no DAC current for {code}")
        current = currents[code]
        if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current):
            raise ModelError(f"the DAC current for {code} is {current!r}, not a number")
    keys = {**BIT_CODES, **{pin: pin for pin in HALF_PINS}}
    found = {name: float(currents[key] - currents[0]) for name, key in keys.items()}
    for name, current in found.items():
        if current <= 0:
            raise ModelError(f"{name} sinks {current * 1e6:.4g} uA above code 0, not a positive current")
    return found


def flip_in_test_mode(offset, next_offset):
    """The flip in test mode, half a trim step above the trimmed offset, with the step from the code above it."""
    step = offset - next_offset
    if not step > 0:
        raise ModelError(f"the offset does not fall from the trim code to the next ({offset * 1e3:.4f} to {next_offset * 1e3:.4f} mV)")
    return offset + step / 2


def decision_time(times, dec, starts, vdd):
    """The longer of DEC's rise in the clock that starts at starts[0] and its fall in the clock at starts[1], in ns.

    Each delay runs from the middle of the clock's rising edge to DEC's last crossing of half the supply within
    half a period. Near 1 mV of overdrive DEC can glitch the right way and back before it settles, so the first
    crossing is not the decision.
    """
    if len(starts) != 2:
        raise ModelError("a decision time needs a rising and a falling clock")
    delays = []
    for start, rising in zip(starts, (True, False)):
        edge = start + EDGE / 2
        inside = [[moment for moment in crossings(times, dec, vdd / 2, way) if edge < moment < edge + PERIOD / 2]
                  for way in (rising, not rising)]
        if not inside[0] or len(inside[0]) != len(inside[1]) + 1:
            raise ModelError(f"DEC does not end {'high' if rising else 'low'} in the clock at {start * 1e6:.3f} us "
                             f"({len(inside[0])} crossings that way, {len(inside[1])} back)")
        delays.append((max(inside[0]) - edge) * 1e9)
    return max(delays)


def model_parameters(vdd, currents, offset, test_offset, decision_ns):
    values = {"vdd": vdd, "source_ohms": SOURCE_OHMS, **bit_currents(currents), "offset": offset,
              "test_offset": test_offset, "decision_ns": decision_ns}
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"model parameter {name} is {value}")
    return values


def write_parameters(path, values):
    if sorted(values) != sorted(NAMES):
        raise ModelError(f"the model takes exactly {', '.join(NAMES)}")
    Path(path).write_text("".join(f"{name} {values[name]:.9e}\n" for name in NAMES))


def write_profile(path, points):
    """A piecewise-linear load, as (seconds, amperes) pairs."""
    if not points or any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise ModelError("a load profile needs one or more points in rising time")
    Path(path).write_text("".join(f"{seconds:.9e} {amperes:.9e}\n" for seconds, amperes in points))


# MODEL RUN

def readings(text, clocks):
    """{reading time in ns: (code, load at the decision in A)} from the model testbench's output."""
    found = {}
    lines = [line for line in text.split("\n") if line.strip()]
    for line in lines:
        if line.startswith("reading"):
            match = READING.match(line.strip())
            if match is None:
                raise ModelError(f"unreadable line from the model: {line.strip()[:80]}")
            code = None if match.group(3) == "x" else int(match.group(3))
            found[round(float(match.group(2)), 1)] = (code, float(match.group(7)))
    if f"done {clocks}" not in lines or len(found) != clocks:
        raise ModelError(f"the model printed {len(found)} of {clocks} readings")
    return found


def run_model(folder, parameters, profile, clocks, first_edge, reset, grid=None):
    """Icarus on the model testbench for the given number of falling edges, with the clock's first rising edge and
    the release of RST_N in seconds.

    grid, in ns, spaces the updates of the load current, 10 ns unless given.
    """
    folder = Path(folder)
    for path in (parameters, profile):
        if not Path(path).is_file():
            raise ModelError(f"{path} is missing")
    image = folder / "model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError(f"iverilog failed: {(build.stdout + build.stderr).strip()[-300:]}")
    run = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters}", f"+profile={profile}",
                          f"+first_edge={first_edge * 1e9:.3f}", f"+reset={reset * 1e9:.3f}", f"+clocks={clocks}",
                          *([f"+grid={grid}"] if grid else [])],
                         capture_output=True, text=True)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise ModelError(f"the model failed: {(run.stdout + run.stderr).strip()[-300:]}")
    return readings(run.stdout, clocks)


def codes_at(found, moments):
    """Model codes at the given reading times in seconds."""
    codes = []
    for moment in moments:
        key = round(moment * 1e9, 1)
        if key not in found:
            raise ModelError(f"the model has no reading at {moment * 1e6:.3f} us")
        if found[key][0] is None:
            raise ModelError(f"the model's code is unknown at {moment * 1e6:.3f} us")
        codes.append(found[key][0])
    return codes


# LINEARITY

def ramp(start, clocks):
    """(seconds, amperes) of the load: idle until start, up to full scale in the given number of clocks and back to
    0 in as many."""
    top = start + clocks * PERIOD
    return [(0.0, 0.0), (start, 0.0), (top, FULL_SCALE), (top + clocks * PERIOD, 0.0)]


def code_errors(found, start):
    """(load in A, code, error in LSB of the code's range, direction) of each reading whose decision came after start.

    found maps reading times in ns to (code, load at the decision behind that code in A), as the model testbench
    prints them. The ideal code is the sense current in uA, the load over 1000.
    """
    rows, last = [], None
    for moment in sorted(found):
        code, load = found[moment]
        if moment * 1e-9 < start + 2 * PERIOD:
            continue
        if code is None:
            raise ModelError(f"the model's code is unknown at {moment / 1e3:.3f} us")
        sense = load * 1e3
        direction = "up" if last is None or load >= last else "down"
        rows.append((load, code, (code - sense) / lsb(code), direction))
        last = load
    if not rows:
        raise ModelError("no reading lies on the ramp")
    return rows


def bands(rows):
    """{range: (lowest, highest error in LSB)} for the fine range, the coarse range and both."""
    found = {}
    for name, keep in (("fine", lambda code: code < HANDOVER), ("coarse", lambda code: code >= HANDOVER), ("all", lambda code: True)):
        errors = [error for _, code, error, _ in rows if keep(code)]
        if not errors:
            raise ModelError(f"no reading in the {name} range")
        found[name] = (min(errors), max(errors))
    return found


def worst_error(found):
    """The largest code error of bands' result, in LSB, whichever its sign."""
    return max(abs(value) for value in found["all"])


# CODE COMPARISON

def lsb_position(code):
    """The code in LSB of its range counted from 0: 1 uA a step below 16 and 8 uA from 16 up."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 255:
        raise SettlingError(f"codes are whole numbers from 0 to 255, got {code!r}")
    return code if code < HANDOVER else HANDOVER + (code - HANDOVER) / 8


def code_difference(model, transistors):
    """The largest difference between two code sequences, clock by clock, in LSB of the range at that clock."""
    model, transistors = list(model), list(transistors)
    if not model or len(model) != len(transistors):
        raise SettlingError(f"the model has {len(model)} codes and the transistors {len(transistors)}")
    return max(abs(lsb_position(ours) - lsb_position(theirs)) for ours, theirs in zip(model, transistors))


# BLOCK SIMULATIONS

class Overdrive:
    """Decisions at 1 mV below, above and below the offset, so DEC rises once and falls once."""

    def __init__(self, code, offset):
        self.code = code
        self.inputs = [offset - OVERDRIVE, offset + OVERDRIVE, offset - OVERDRIVE]
        self.decisions = []

    def setting(self):
        return None if len(self.decisions) == len(self.inputs) else (False, self.code, self.inputs[len(self.decisions)])

    def remaining(self):
        return len(self.inputs) - len(self.decisions)

    def record(self, decision):
        self.decisions.append(decision)


def comparator(bench, code, vdd, temp):
    """Offset, test-mode flip and decision time at the corner, in a search session that has found the trim code."""
    # Test mode shorts the inputs, so its flip can't be measured. It is placed half the step to the next code
    # above the offset, where the half-step unit puts it.
    bench.conditions(vdd, temp)
    trimmed = Offset(code, 0.0, OFFSET_WINDOW, RESOLUTION)
    following = Offset(code + 1, lambda: trimmed.result() - TRIM_STEP, NEXT_WINDOW, RESOLUTION)
    bench.run(trimmed, following)
    offset, flip = trimmed.result(), flip_in_test_mode(trimmed.result(), following.result())
    print(f"offset at {vdd:g} V, {temp:g} C: {offset * 1e3:+.4f} mV at code {code}, {following.result() * 1e3:+.4f} mV at code {code + 1}")

    # DECISION TIME AT 1 MV OVERDRIVE
    job = Overdrive(code, offset)
    bench.run(job)
    if job.decisions != [0, 1, 0]:
        raise ModelError(f"1 mV about the offset decided {job.decisions}, not [0, 1, 0]")
    session = bench.session
    delay = decision_time(session.vector("time"), session.vector("dec"), [FIRST_EDGE + PERIOD, FIRST_EDGE + 2 * PERIOD], vdd)
    return offset, flip, delay


def half_levels(code):
    """The half-LSB unit selects that the logic gives a count, {pin: on}."""
    return {"coarse_half": code >= HANDOVER_CODE, "fine_half": code < HANDOVER_CODE}


def dac_currents(bench, vdd, temp):
    """DAC current at code 0 and at each bit's code with both half-LSB units off, with each half-LSB unit alone, and
    at the bobble codes with the unit that the logic selects, from operating points of the search deck.

    The switch gates are driven from the deck's pins, and the sense source stands at the supply, so the 1 kohm
    replica sets VS as it does in the whole circuit.
    """
    session = bench.session
    bench.conditions(vdd, temp)
    levels = {"vsense": vdd, "vtest": 0.0, **{f"vtrim{bit}": 0.0 for bit in range(6)}}
    served, listened = session.source, session.listener
    session.source, session.listener = (lambda name, _: levels[name]), None
    settings = [(code, code, {}) for code in [0, *BIT_CODES.values()]]
    settings += [(pin, 0, {pin: True}) for pin in HALF_PINS]
    settings += [(code, code, half_levels(code)) for code in CHECK_CODES]
    currents = {}
    try:
        for key, code, halves in settings:
            for bit in range(5):
                session.command(f"alter vc{bit} dc = {vdd if code >> (3 + bit) & 1 else 0}")
            for bit in range(3):
                session.command(f"alter vf{bit} dc = {vdd if code >> bit & 1 else 0}")
            for pin in HALF_PINS:
                session.command(f"alter v{pin} dc = {vdd if halves.get(pin) else 0}")
            session.command("op")
            currents[key] = (vdd - session.vector("vs")[0]) / 1e3
    finally:
        session.source, session.listener = served, listened
        for name in [*(f"vc{bit}" for bit in range(5)), *(f"vf{bit}" for bit in range(3)), *(f"v{pin}" for pin in HALF_PINS)]:
            session.command(f"alter {name} dc = 0")
    return currents


def model_current(values, code):
    """The model's DAC current at a count, with the half-LSB unit that the logic selects, in A."""
    coarse = sum(values[f"coarse{bit}"] for bit in range(5) if code >> (3 + bit) & 1)
    fine = sum(values[f"fine{bit}"] for bit in range(3) if code >> bit & 1)
    return coarse + fine + sum(values[pin] for pin, on in half_levels(code).items() if on)


def parameters(folder, vdd, currents, found):
    """The model's parameter file at the corner, from the comparator's results and the DAC's operating points."""
    offset, flip, delay = found
    values = model_parameters(vdd, currents, offset, flip, delay)
    path = Path(folder) / "model_parameters.txt"
    write_parameters(path, values)
    for name in NAMES:
        print(f"model parameter {name}: {values[name]:.6g}")
    print(f"DAC at code 0: {currents[0] * 1e6:.4f} uA on transistors, left out of the model")
    for check in CHECK_CODES:
        print(f"DAC at code {check}: {currents[check] * 1e6:.4f} uA on transistors, "
              f"{model_current(values, check) * 1e6:.4f} uA as the sum of its bits")
    return path
