import argparse
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
TARGET = 150
LSB = 8


class DataError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    return path.read_text()


def step_codes(text):
    """Codes after the step, one a clock, from a track log."""
    codes = [(int(clock), int(code)) for clock, code in re.findall(r"^clock\s+(\d+)\s+code\s+(\d+)(?:\s+count\s+\d+\s+model\s+\d+)?\s*$", text, re.M)]
    if not codes:
        raise DataError("the track log holds no clock lines")
    if [clock for clock, _ in codes] != list(range(1, len(codes) + 1)):
        raise DataError("the track log's clocks are not numbered 1, 2, 3 and on")
    return [code for _, code in codes]


def trimmed_offsets(text):
    """Signed offsets in mV at 27 C over the supply, and at -40 C and 125 C, from a trim log."""
    supply = [float(value) for value in re.findall(r"^offset at [\d.]+ V, 27 C: ([-+][\d.]+) mV$", text, re.M)]
    hot_cold = [float(value) for value in re.findall(r"^offset at [\d.]+ V, (?:-40|125) C: ([-+][\d.]+) mV$", text, re.M)]
    if len(supply) != 3 or len(hot_cold) != 2:
        raise DataError(f"a trim log needs 3 offsets at 27 C and 2 at -40 C and 125 C, got {len(supply)} and {len(hot_cold)}")
    return supply, hot_cold


def figures(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise DataError(f"{name} is printed {len(found)} times, not once")
        values[name] = float(found[0])
    return values


def pyplot():
    """matplotlib, which only the plots need."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def step_response(spec, label, out):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner, style in zip(CORNERS, ["-", "--", "-.", ":"]):
        codes = step_codes(read(spec / "track" / corner / "command.log"))
        axes.step(range(1, len(codes) + 1), codes, where="post", linestyle=style, label=corner)
    axes.axhspan(TARGET - LSB, TARGET + LSB, color="0.9", label="within 1 LSB of 150 uA")
    axes.axvline(40, color="0.5", linestyle=":", label="40 clocks")
    axes.set_xlabel("clock after the 0 to 150 mA step")
    axes.set_ylabel("CODE (uA)")
    axes.set_title(f"Load step, extracted cmp_core ({label})", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / "datasheet_step.png", dpi=110)
    plt.close(figure)


def offset_histogram(spec, label, out):
    supply, temperature = [], []
    logs = sorted((spec / "trim").glob("*/command.log"))
    if not logs:
        raise DataError(f"{spec / 'trim'} holds no trim logs")
    plt = pyplot()
    for log in logs:
        at_27, at_ends = trimmed_offsets(read(log))
        supply += at_27
        temperature += at_ends
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.hist([supply, temperature], bins=24, label=[f"27 C, 1.62 to 1.98 V ({len(supply)})",
                                                    f"-40 C and 125 C ({len(temperature)})"])
    axes.set_xlabel("offset after the 27 C trim (mV)")
    axes.set_ylabel("values")
    axes.set_title(f"Trimmed offset, {len(logs)} extracted mismatch samples ({label})", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "datasheet_offset.png", dpi=110)
    plt.close(figure)


def handover_errors(spec, label, out):
    names = ["handover15_lsb", "handover16_lsb", "handover_step_lsb"]
    logs = sorted((spec / "dacmm").glob("tt_temp_-40_sample_*/run.log"))
    if not logs:
        raise DataError(f"{spec / 'dacmm'} holds no mismatch samples at -40 C")
    samples = [figures(read(log), names) for log in logs]
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for index, name in enumerate(names):
        values = [sample[name] for sample in samples]
        axes.plot([index] * len(values), values, "o", alpha=0.5, markersize=4)
    axes.set_xticks(range(3), ["15 uA", "16 uA", "step 15 to 16 uA"])
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_ylabel("error (fine LSB)")
    axes.set_title(f"DAC error across the handover, {len(logs)} samples at -40 C, schematic ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_handover.png", dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default="build/signoff/ragtrack/spec", type=Path)
    parser.add_argument("--label", required=True, help="the run that made the figures, printed on every plot")
    parser.add_argument("--out", default="doc", type=Path)
    arguments = parser.parse_args()
    step_response(arguments.spec, arguments.label, arguments.out)
    offset_histogram(arguments.spec, arguments.label, arguments.out)
    handover_errors(arguments.spec, arguments.label, arguments.out)


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        sys.exit(f"datasheet_plots: {error}")
