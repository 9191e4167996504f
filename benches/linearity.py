import csv
import os
import sys
from pathlib import Path

from bench_parts import environment, netlist_copy
from model_parts import ModelError, bands, worst_error
from ngspice_session import SimulationError
from settling import SettlingError
from track import block_results, model_linearity
from trim_search import TrimError

RAMP_CLOCKS = 24800          # each way, 0.01 uA of sense current a clock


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
    rows = model_linearity(folder, path, RAMP_CLOCKS)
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
    print(f"worst_error_lsb = {worst_error(found):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, SimulationError, SettlingError, TrimError, FileNotFoundError, ValueError) as error:
        sys.exit(f"linearity: {error}")
