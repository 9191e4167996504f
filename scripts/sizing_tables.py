import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

LENGTHS = [0.15, 0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH = 5.0
VDS = 0.9
DEVICES = {"nfet_01v8": "n", "pfet_01v8": "p"}
COLUMNS = ["l_um", "vgs", "id_per_um", "gm_id", "gds_per_um", "vth", "vdsat"]
AREAS = [(w, l) for w in (0.5, 1, 2, 4, 8) for l in (0.5, 1, 2, 4, 8)]


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise SystemExit(f"no model library at {path}")
    return path


def deck(device, polarity, lengths):
    """One instance a length, each swept by the same gate source."""
    sign = 1 if polarity == "n" else -1
    lines = [f"* {device} sweep", f".lib {kit_library()} tt", f"vd d 0 {sign * VDS}", "vg g 0 0"]
    saves = []
    for index, length in enumerate(lengths):
        area, perimeter = WIDTH * 0.29, 2 * (WIDTH + 0.29)
        lines.append(f"XM{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
        inner = f"@m.xm{index}.msky130_fd_pr__{device}"
        saves += [f"{inner}[{name}]" for name in ("id", "gm", "gds", "vth", "vdsat")]
    lines += [".control", "save " + " ".join(saves), f"dc vg 0 {sign * 1.8} {sign * 0.02}",
              "wrdata sweep.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, polarity, lengths, folder):
    Path(folder, "sweep.sp").write_text(deck(device, polarity, lengths))
    Path(folder, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout + done.stderr):
        raise SystemExit(f"ngspice failed on {device}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return parse(Path(folder, "sweep.txt").read_text(), lengths, polarity)


def parse(text, lengths, polarity):
    """wrdata writes a sweep column before every vector, so each device takes ten columns."""
    rows = []
    for line in text.strip().split("\n"):
        numbers = [float(word) for word in line.split()]
        if len(numbers) != 10 * len(lengths):
            raise ValueError(f"expected {10 * len(lengths)} columns, got {len(numbers)}")
        for index, length in enumerate(lengths):
            vgs, current, gm, gds, vth, vdsat = [numbers[10 * index]] + numbers[10 * index + 1:10 * index + 10:2]
            current = abs(current)
            if current < 1e-12:
                continue
            rows.append({"l_um": length, "vgs": abs(vgs), "id_per_um": current / WIDTH, "gm_id": abs(gm) / current,
                         "gds_per_um": abs(gds) / WIDTH, "vth": abs(vth), "vdsat": abs(vdsat)})
    if not rows:
        raise ValueError("the sweep gave no rows")
    return rows


def mismatch_coefficients():
    """Threshold mismatch in mV um, read from the kit's statistical parameters."""
    root = kit_library().parent / "continuous"
    found = {}
    for device in DEVICES:
        name = f"sw_mm_vth0_sky130_fd_pr__{device}"
        for path in sorted(root.glob("*.spice")):
            match = re.search(rf"\b{name}\s*=\s*([-+\d.eE]+)", path.read_text())
            if match:
                found[device] = abs(float(match[1])) * 1e3
                break
        if device not in found:
            raise SystemExit(f"{name} is not in the kit's parameters")
    return found


def write(path, rows, columns):
    with open(path, "w", newline="") as stream:
        table = csv.DictWriter(stream, fieldnames=columns)
        table.writeheader()
        for row in rows:
            table.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for device, polarity in DEVICES.items():
        with tempfile.TemporaryDirectory() as folder:
            write(out / f"{device}.csv", sweep(device, polarity, LENGTHS, folder), COLUMNS)
    coefficients = mismatch_coefficients()
    rows = [{"device": device, "w_um": float(w), "l_um": float(l), "sigma_vth_mv": coefficient / math.sqrt(w * l)}
            for device, coefficient in coefficients.items() for w, l in AREAS]
    write(out / "mismatch.csv", rows, ["device", "w_um", "l_um", "sigma_vth_mv"])
    print(f"tables in {out}: " + ", ".join(f"{device} {value:.4g} mV um" for device, value in coefficients.items()))


if __name__ == "__main__":
    sys.exit(main())
