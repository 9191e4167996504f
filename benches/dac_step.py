import math
import os
import re
import sys
from pathlib import Path

from bench_parts import read_wrdata

WAVES = "dac_step_waves.txt"
SETTLED = "dac_step_settled.txt"
COLUMNS = ("time", "v(rail)", "v(vs)", "v(c0)", "v(c1)", "v(c2)", "v(c3)", "v(c4)", "v(f0)", "v(f1)", "v(f2)",
           "v(coarse_half)", "v(fine_half)")
REPLICA = 1e3                # ohm
PERIOD = 1e-6                # the count moves at every whole period
DECISION = 0.5e-6            # after the move
HANDOVER = 16                # first code of the coarse range
COARSE_LSB, FINE_LSB = 8e-6, 1e-6


class StepError(ValueError):
    pass


def read_waves(path):
    """Rows of time, rail, VS and the DAC pins from an ngspice wrdata file with vector names."""
    return read_wrdata(path, COLUMNS, StepError, "waveforms")


def read_settled(path):
    """The settled DAC current of each code, from lines 'settledCODE = amperes'."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"{path}: no settled currents")
    settled = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*settled(\d+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise StepError(f"{path}, line {number}: not a settled current: {line.strip()}")
        try:
            current = float(match.group(2))
        except ValueError:
            raise StepError(f"{path}, line {number}: not a number: {match.group(2)}") from None
        if not math.isfinite(current):
            raise StepError(f"{path}, line {number}: not a finite current")
        settled[int(match.group(1))] = current
    if not settled:
        raise StepError(f"{path}: no settled currents")
    return settled


def at(rows, time):
    """Every column at a time, interpolated between the two nearest points."""
    if not rows[0][0] <= time <= rows[-1][0]:
        raise StepError(f"{time * 1e6:.3f} us lies outside the run")
    low, high = 0, len(rows) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if rows[middle][0] <= time:
            low = middle
        else:
            high = middle
    earlier, later = rows[low], rows[high]
    share = (time - earlier[0]) / (later[0] - earlier[0]) if later[0] > earlier[0] else 0.0
    return tuple(first + share * (second - first) for first, second in zip(earlier, later))


def count(point):
    """The count 8 C + F from the DAC pins, each high above half the rail. HALF must follow the range."""
    rail = point[1]
    bits = [value > rail / 2 for value in point[3:13]]
    coarse = sum(bit << index for index, bit in enumerate(bits[0:5]))
    fine = sum(bit << index for index, bit in enumerate(bits[5:8]))
    code = 8 * coarse + fine
    if bits[8] != (code >= HANDOVER) or bits[9] != (code < HANDOVER):
        raise StepError(f"COARSE_HALF {int(bits[8])} and FINE_HALF {int(bits[9])} do not fit count {code}")
    if code >= HANDOVER and fine:
        raise StepError(f"count {code} holds fine bits in the coarse range")
    return code


def lsb(code):
    return COARSE_LSB if code >= HANDOVER else FINE_LSB


def is_move(before, after):
    """One LSB of tracking: up or down by 1 below 16, 15 to 16 and back, by 8 from 16 up."""
    if {before, after} == {HANDOVER - 1, HANDOVER}:
        return True
    if before < HANDOVER and after < HANDOVER:
        return abs(after - before) == 1
    return before >= HANDOVER and after >= HANDOVER and abs(after - before) == 8


def residuals(rows, settled, period=PERIOD, decision=DECISION):
    """For each move, its time, the two counts and the current at the decision edge less the settled current of the
    new count, in LSB of the new count's range. A change of count that is not a move only repositions the bench."""
    found = []
    previous = count(at(rows, decision))
    for index in range(1, int((rows[-1][0] - decision) / period + 1e-6) + 1):
        edge = index * period
        point = at(rows, edge + decision)
        code = count(point)
        if code != previous and is_move(previous, code):
            if code not in settled:
                raise StepError(f"no settled current for count {code}")
            current = (point[1] - point[2]) / REPLICA
            found.append((edge, previous, code, (current - settled[code]) / lsb(code)))
        previous = code
    if not found:
        raise StepError("the run holds no tracking move")
    return found


def worst(values):
    """The largest magnitude among the residuals."""
    values = list(values)
    if not values:
        raise StepError("no residual to judge")
    return max(abs(value) for value in values)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        moves = residuals(read_waves(Path(folder) / WAVES), read_settled(Path(folder) / SETTLED))
        figure = worst(residual for _, _, _, residual in moves)
    except StepError as error:
        sys.exit(f"dac_step: {error}")
    for edge, before, after, residual in moves:
        print(f"move at {edge * 1e6:.0f} us, {before} to {after}: {residual:+.5f} LSB")
    print(f"residual_lsb = {figure:.6f}")


if __name__ == "__main__":
    main()
