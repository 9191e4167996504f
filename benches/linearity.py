import csv
import os
import sys
from pathlib import Path

import track
from bench_parts import environment, netlist_copy
from model_parts import ModelError, run_model, write_profile
from ngspice_session import SimulationError
from settling import HANDOVER, SettlingError, lsb
from track import block_results
from trim_search import TrimError

FULL_SCALE = 0.248           # A, code 248
RAMP_CLOCKS = 24800          # each way, 0.01 uA of sense current a clock
GRID = 100.0                 # ns between load updates, which the comparator only samples at its rising edges


def ramp():
    """(seconds, amperes) of the load: idle until the track bench's step time, up to full scale and back to 0."""
    top = track.STEP + RAMP_CLOCKS * track.PERIOD
    return [(0.0, 0.0), (track.STEP, 0.0), (top, FULL_SCALE), (top + RAMP_CLOCKS * track.PERIOD, 0.0)]


def code_errors(found, start):
    """(load in A, code, error in LSB of the code's range, direction) of each reading whose decision came after start.

    found maps reading times in ns to (code, load at the decision behind that code in A), as the model testbench
    prints them. The ideal code is the sense current in uA, the load over 1000.
    """
    rows, last = [], None
    for moment in sorted(found):
        code, load = found[moment]
        if moment * 1e-9 < start + 2 * track.PERIOD:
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


def main():
    settings = environment()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise ModelError("SIGNOFF_CORNER is not set; run this bench through signoff")
    folder = Path(settings["dir"])
    netlist, dropped = netlist_copy(settings, folder)
    print(f"shorted dummies left out: {dropped}")

    _, path = block_results(settings, folder, netlist, nominal=True)

    # MODEL ON THE RAMP
    profile = ramp()
    write_profile(folder / "ramp.txt", profile)
    clocks = int((profile[-1][0] - track.RAMP - track.FIRST_EDGE) / track.PERIOD)
    found = run_model(folder, path, folder / "ramp.txt", clocks, track.RAMP + track.FIRST_EDGE, track.RESET, GRID)
    rows = code_errors(found, track.STEP)
    with open(folder / f"linearity_{corner}.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["load_ma", "code", "error_lsb", "direction"])
        table.writerows([f"{load * 1e3:.5f}", code, f"{error:.4f}", direction] for load, code, error, direction in rows)

    found = bands(rows)
    for name in ("fine", "coarse"):
        print(f"{name} range: error from {found[name][0]:+.4f} to {found[name][1]:+.4f} LSB")
    print(f"readings = {len(rows)}")
    print(f"error_low_lsb = {found['all'][0]:.4f}")
    print(f"error_high_lsb = {found['all'][1]:.4f}")
    print(f"worst_error_lsb = {max(abs(value) for value in found['all']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, SimulationError, SettlingError, TrimError, FileNotFoundError, ValueError) as error:
        sys.exit(f"linearity: {error}")
