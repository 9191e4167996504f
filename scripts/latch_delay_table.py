import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

WIDTHS = [1.0, 2.0, 4.0, 8.0]
LENGTH = 0.5
STEPS_MV = [1.0, 3.0, 10.0, 30.0]
CORNERS = [("tt", 1.8, 27), ("ss", 1.62, -40)]
DROP = 0.34  # preamp output common mode below VDD
COLUMNS = ["corner", "vdd", "temp", "w_in_um", "l_in_um", "step_mv", "delay_ns", "charge_fc"]
CLOCK_EDGE_NS = 2.0
PERIOD_NS = 20.0


class TableError(RuntimeError):
    pass


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise TableError(f"no model library at {path}")
    return path


def geometry(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def nfet(name, drain, gate, source, width, length):
    return f"X{name} {drain} {gate} {source} 0 sky130_fd_pr__nfet_01v8 w={width:g} l={length:g} {geometry(width)}"


def pfet(name, drain, gate, source, width, length):
    return f"X{name} {drain} {gate} {source} vdd sky130_fd_pr__pfet_01v8 w={width:g} l={length:g} {geometry(width)}"


def deck(corner, vdd, temp, width):
    """The latch of cmp_core with its output buffers as load, one clock period for each input step."""
    common = vdd - DROP
    lines = [f"* StrongARM {width} um at {corner}", f".lib {kit_library()} {corner}", f".temp {temp}",
             f"vsupply vdd 0 {vdd}", f"vclock clk 0 pulse(0 {vdd} {PERIOD_NS / 2}n {CLOCK_EDGE_NS}n {CLOCK_EDGE_NS}n "
             f"{PERIOD_NS / 2 - CLOCK_EDGE_NS}n {PERIOD_NS}n)",
             f"vinp inp 0 {common}", f"vinn inn 0 {common}",
             nfet("tail", "tail", "clk", "0", width / 2, 0.15),
             nfet("in1", "x1", "inp", "tail", width, LENGTH), nfet("in2", "x2", "inn", "tail", width, LENGTH),
             nfet("cross1", "q1", "q2", "x1", 1, 0.3), nfet("cross2", "q2", "q1", "x2", 1, 0.3),
             pfet("cross3", "q1", "q2", "vdd", 1, 0.3), pfet("cross4", "q2", "q1", "vdd", 1, 0.3)]
    for index, node in enumerate(("q1", "q2", "x1", "x2")):
        lines.append(pfet(f"reset{index}", node, "clk", "vdd", 0.84, 0.15))
    for node in ("q1", "q2"):
        lines += [nfet(f"load{node}n", f"{node}b", node, "0", 0.42, 0.15), pfet(f"load{node}p", f"{node}b", node, "vdd", 0.84, 0.15),
                  f"cwire_{node} {node} 0 3f"]
    lines += [".control", "set wr_singlescale"]
    for index, step in enumerate(STEPS_MV):
        lines += [f"alter vinp dc={common + step * 0.5e-3:.6f}", f"alter vinn dc={common - step * 0.5e-3:.6f}",
                  f"tran 5p {PERIOD_NS}n", f"wrdata step{index}.txt v(clk) v(q1) v(q2) i(vsupply)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_waveform(path):
    """Columns time, clk, q1, q2 and the supply current, as ngspice's wrdata writes them with one scale."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no waveform")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise TableError(f"{path}, line {number}: not a number") from None
        if len(row) != 5:
            raise TableError(f"{path}, line {number}: expected 5 columns, got {len(row)}")
        rows.append(row)
    if len(rows) < 10:
        raise TableError(f"{path}: only {len(rows)} points")
    return rows


def crossing(times, values, level, rising, after):
    """The first time after 'after' at which values cross level in the given direction, interpolated."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
    return None


def measure(rows, vdd):
    """Delay from the clock's rising 50 % point to the output difference reaching half the supply, and the
    charge drawn from the supply over the period, which sets the latch's share of the power at 1 MHz."""
    times = [row[0] for row in rows]
    start = crossing(times, [row[1] for row in rows], vdd / 2, True, 0.0)
    if start is None:
        raise TableError("the clock never rises")
    difference = [row[3] - row[2] for row in rows]  # q1 falls when inp is the higher input
    done = crossing(times, difference, vdd / 2, True, start)
    if done is None:
        flipped = crossing(times, [-value for value in difference], vdd / 2, True, start)
        raise TableError("the latch decided the wrong way" if flipped is not None else "the latch did not decide")
    charge = 0.0
    for earlier, later in zip(rows, rows[1:]):
        charge -= 0.5 * (earlier[4] + later[4]) * (later[0] - earlier[0])
    return done - start, charge


def table(folder):
    rows = []
    for corner, vdd, temp in CORNERS:
        for width in WIDTHS:
            work = Path(folder, f"{corner}_{width:g}")
            work.mkdir(parents=True, exist_ok=True)
            Path(work, "latch.sp").write_text(deck(corner, vdd, temp, width))
            Path(work, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
            done = subprocess.run(["ngspice", "-b", "latch.sp"], cwd=work, capture_output=True, text=True)
            if done.returncode != 0 or re.search(r"(?m)^(Error|Fatal)", done.stdout + done.stderr):
                raise TableError(f"ngspice failed at {corner}, {width:g} um:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
            for index, step in enumerate(STEPS_MV):
                delay, charge = measure(read_waveform(work / f"step{index}.txt"), vdd)
                rows.append({"corner": corner, "vdd": vdd, "temp": temp, "w_in_um": width, "l_in_um": LENGTH,
                             "step_mv": step, "delay_ns": f"{delay * 1e9:.4g}", "charge_fc": f"{charge * 1e15:.4g}"})
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables/latch_delay.csv")
    arguments = parser.parse_args()
    try:
        with tempfile.TemporaryDirectory() as folder:
            rows = table(folder)
    except TableError as error:
        sys.exit(str(error))
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"{len(rows)} rows in {out}")


if __name__ == "__main__":
    main()
