import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/ragtrack_ctrl.sv"
MODEL = ROOT / "model/ragtrack.sv"
LOGIC_BENCH = ROOT / "tests/rtl/tb_ragtrack.sv"
RESET_BENCH = ROOT / "tests/rtl/tb_reset.sv"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
GATE_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")

LOGIC_CASES = (
    "no_load", "overload", "handover",
    "test_exit_0x00", "test_exit_0x0f", "test_exit_0x10", "test_exit_0x13", "test_exit_0xf7", "test_exit_0xf8",
    "test_exit_0xff", "reset_mid_track", "random_seed1", "random_seed2", "random_seed3",
)
RESET_CASES = tuple(f"release_{delay}ns" for delay in (0, 1, 250, 499, 500, 501, 750, 999))


class LogicError(RuntimeError):
    pass


def summary(output, total, cases):
    """The count on the bench's total line and the cases that failed, from what vvp printed."""
    counts, verdicts = [], {}
    for line in output.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].rstrip(":") in ("ERROR", "FATAL"):
            raise LogicError(f"vvp reported: {line.strip()}")
        if words[0] == total:
            if len(words) != 2 or not words[1].isdigit():
                raise LogicError(f"garbled total: {line.strip()}")
            counts.append(int(words[1]))
        elif words[0] == "CASE":
            if len(words) != 3 or words[2] not in ("pass", "fail"):
                raise LogicError(f"garbled case: {line.strip()}")
            if words[1] in verdicts:
                raise LogicError(f"case {words[1]} is reported twice")
            verdicts[words[1]] = words[2]
    if len(counts) != 1:
        raise LogicError(f"{len(counts)} lines of {total}, expected one")
    missing = [name for name in cases if name not in verdicts]
    unknown = [name for name in verdicts if name not in cases]
    if missing or unknown:
        raise LogicError(f"cases missing {missing}, cases not expected {unknown}")
    failing = [name for name in cases if verdicts[name] == "fail"]
    if bool(failing) != (counts[0] > 0):
        raise LogicError(f"{total} {counts[0]} does not match the failing cases {failing}")
    return counts[0], failing


def simulate(label, sources, defines, folder):
    """Compile and run one bench, keeping both logs in the run folder, and return what vvp printed."""
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{label}: {source} is missing")
    image = folder / f"{label}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    (folder / f"{label}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"{label}: iverilog exited with {compiled.returncode}: {compiled.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / f"{label}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{label}: vvp exited with {run.returncode}: {(run.stdout + run.stderr).strip()[-400:]}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=Path("build/ragtrack_ctrl.v"),
                        help="gate-level netlist of ragtrack_ctrl on sky130_fd_sc_hd")
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    options = parser.parse_args(argv)
    if options.out is None:
        raise LogicError("no run folder: give --out or run through signoff")
    if "PDK_ROOT" not in os.environ:
        raise LogicError("PDK_ROOT is not set")
    options.out.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / KIT_VERILOG
    gates = [options.netlist, kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]

    # BOTH BENCHES ON BOTH VIEWS
    runs = [
        ("logic_rtl", "failures", LOGIC_CASES, [LOGIC_BENCH, MODEL, RTL], ()),
        ("logic_gates", "failures", LOGIC_CASES, [LOGIC_BENCH, MODEL, *gates], GATE_DEFINES),
        ("reset_rtl", "unknown_outputs", RESET_CASES, [RESET_BENCH, RTL], ()),
        ("reset_gates", "unknown_outputs", RESET_CASES, [RESET_BENCH, *gates], GATE_DEFINES),
    ]
    totals = {"failures": 0, "unknown_outputs": 0}
    lines = []
    for label, total, cases, sources, defines in runs:
        count, failing = summary(simulate(label, sources, defines, options.out), total, cases)
        totals[total] += count
        view = RTL.relative_to(ROOT) if label.endswith("rtl") else options.netlist
        lines.append(f"{label} on {view}: {count} {total.replace('_', ' ')} in {len(cases)} cases"
                     + (f", failing {' '.join(failing)}" if failing else ""))

    # Figures only once every run has been read.
    print("\n".join(lines))
    for total, count in totals.items():
        print(f"{total} = {count}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        sys.exit(f"rtl: {error}")
