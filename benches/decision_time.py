import os
import sys
from pathlib import Path
from typing import NamedTuple

from bench_parts import read_wrdata

WAVES = "decision_waves.txt"
COLUMNS = ("time", "v(clk)", "v(dec)", "v(mid)")
FIRST_EDGE = 2.9e-6          # edges before this are the bench's warm-up
SETTLED = (1, -1)            # the overdrive flips every clock, so DEC rises at the first measured edge and falls at the next


class WaveError(ValueError):
    pass


class Decision(NamedTuple):
    delay: float             # from CLK's rising crossing to DEC's last crossing
    sense: int               # +1 if DEC settled high, -1 if low
    crossings: int           # DEC's crossings between the rising and the falling clock edge


def read_waves(path):
    """Time, CLK, DEC and half the supply, from an ngspice wrdata file with vector names."""
    return read_wrdata(path, COLUMNS, WaveError, "waveforms")


def crossings(rows, column, level):
    """Times at which a column crosses level, with +1 for a rising and -1 for a falling crossing."""
    found = []
    for earlier, later in zip(rows, rows[1:]):
        before, after = earlier[column] - level, later[column] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            found.append((earlier[0] + share * (later[0] - earlier[0]), 1 if after >= 0 else -1))
    return found


def decision_times(rows, first_edge=FIRST_EDGE):
    """A Decision for each rising clock edge from first_edge on. A DEC that glitches is timed to its last crossing
    before the falling edge, and every crossing in that half of the clock is counted."""
    half = rows[0][3]
    clock = crossings(rows, 1, half)
    decisions = crossings(rows, 2, half)
    results = []
    for index, (edge, direction) in enumerate(clock):
        if direction != 1 or edge < first_edge:
            continue
        falling = next((time for time, sense in clock[index + 1:] if sense == -1), None)
        if falling is None:
            raise WaveError(f"the clock edge at {edge * 1e6:.3f} us has no falling edge after it")
        inside = [(time, sense) for time, sense in decisions if edge <= time < falling]
        if not inside:
            raise WaveError(f"DEC does not change after the clock edge at {edge * 1e6:.3f} us")
        last, sense = inside[-1]
        results.append(Decision(last - edge, sense, len(inside)))
    if not results:
        raise WaveError(f"no rising clock edge after {first_edge * 1e6:g} us")
    return results


def check_directions(results, expected=SETTLED):
    """Fails unless DEC settled the way the bench's overdrive asks at each measured edge."""
    found = tuple(result.sense for result in results)
    if found != tuple(expected):
        raise WaveError(f"DEC settled {found} at the measured edges, where the overdrive asks for {tuple(expected)}")
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        results = check_directions(decision_times(read_waves(Path(folder) / WAVES)))
    except WaveError as error:
        sys.exit(f"decision_time: {error}")
    for result in results:
        print(f"{'rising' if result.sense > 0 else 'falling'}_ns = {result.delay * 1e9:.4f}")
    for result in results:
        print(f"time_ns = {result.delay * 1e9:.4f}")
    for result in results:
        print(f"crossings = {result.crossings}")


if __name__ == "__main__":
    main()
