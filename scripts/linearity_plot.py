import argparse
import csv
import subprocess
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLUMNS = ["load_ma", "code", "error_lsb", "direction"]


class PlotError(RuntimeError):
    pass


def table(path):
    """(loads in mA, codes, errors in LSB) of one corner's table."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != COLUMNS or len(rows) < 2:
        raise PlotError(f"{path} is not a linearity table")
    try:
        return ([float(row[0]) for row in rows[1:]], [int(row[1]) for row in rows[1:]], [float(row[2]) for row in rows[1:]])
    except (ValueError, IndexError):
        raise PlotError(f"{path} holds an unreadable row") from None


def commit():
    """The commit that the run was made at, marked when the tree held changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise PlotError("the run can't be named outside a git tree")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="the --out folder of signoff sim for the linearity bench")
    parser.add_argument("image", type=Path)
    args = parser.parse_args()
    tables = {corner: table(args.runs / "spec" / "linearity" / corner / f"linearity_{corner}.csv") for corner in CORNERS}

    # matplotlib is loaded here, so that the tests of table() run without it.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (transfer, error, fine) = plt.subplots(3, 1, figsize=(7.0, 8.0), dpi=90, height_ratios=(1.0, 1.0, 1.0))
    for corner, (loads, codes, errors) in tables.items():
        transfer.plot(loads, codes, linewidth=0.8, label=corner)
        error.plot(loads, errors, linewidth=0.5, label=f"{corner}, {min(errors):+.2f} to {max(errors):+.2f} LSB")
        fine.plot(loads, errors, linewidth=0.5)
    top = max(max(loads) for loads, _, _ in tables.values())
    transfer.plot([0, top], [0, top], color="black", linewidth=0.5, linestyle="--", label="sense current")
    transfer.set_ylabel("CODE (uA)")
    transfer.legend(loc="upper left", fontsize=8)
    for axes in (error, fine):
        for level in (0.0, -1.0):
            axes.axhline(level, color="black", linewidth=0.5, linestyle="--")
        axes.axvline(16, color="grey", linewidth=0.5)
        axes.set_ylabel("CODE error (LSB of its range)", fontsize=9)
    error.legend(loc="upper right", fontsize=7, ncols=2, bbox_to_anchor=(1.0, 1.02))
    error.set_ylim(-1.5, 0.45)
    fine.set_xlim(0, 32)
    fine.set_xlabel("load current (mA), ramp up and down")
    for axes in (transfer, error, fine):
        axes.grid(alpha=0.3)
    figure.suptitle("Real-number model with each corner's block parameters, whole range and up to 32 mA", fontsize=10)
    figure.text(0.01, 0.005, f"make linearity at commit {commit()}\nsignoff sim signoff/ragtrack.toml linearity "
                f"--corner {','.join(CORNERS)} --samples 0", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.image)
    print(f"wrote {args.image}")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"linearity plot: {error}")
