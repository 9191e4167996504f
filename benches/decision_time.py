import math
import os
import sys
from pathlib import Path

WAVES = "decision_waves.txt"
COLUMNS = ("time", "v(clk)", "v(dec)", "v(mid)")
FIRST_EDGE = 2.9e-6          # edges before this are the bench's warm-up
SETTLED = (1, -1)            # the overdrive flips every clock, so DEC rises at the first measured edge and falls at the next


class WaveError(ValueError):
    pass


def read_waves(path):
    """Time, CLK, DEC and half the supply, from an ngspice wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no waveforms")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(word.lower() for word in lines[0]) != COLUMNS:
        raise WaveError(f"{path}: the header is not {' '.join(COLUMNS)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}, line {number}: not a number in {' '.join(words)}") from None
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}, line {number}: expected four finite numbers")
        rows.append(tuple(values))
    if len(rows) < 10 or any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise WaveError(f"{path}: too few points, or times that do not rise")
    return rows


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
    """For each rising clock edge from first_edge on, the time from CLK's crossing to DEC's last crossing before
    the falling edge, and the direction in which DEC settled. A DEC that glitches counts to its last crossing."""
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
        results.append((last - edge, sense))
    if not results:
        raise WaveError(f"no rising clock edge after {first_edge * 1e6:g} us")
    return results


def check_directions(results, expected=SETTLED):
    """Fails unless DEC settled the way the bench's overdrive asks at each measured edge."""
    found = tuple(sense for _, sense in results)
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
    for delay, sense in results:
        print(f"{'rising' if sense > 0 else 'falling'}_ns = {delay * 1e9:.4f}")
    for delay, _ in results:
        print(f"time_ns = {delay * 1e9:.4f}")


if __name__ == "__main__":
    main()
