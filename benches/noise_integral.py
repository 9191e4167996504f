import math
import os
import sys
from pathlib import Path

from bench_parts import read_wrdata

SPECTRUM = "noise_spectrum.txt"
TOTALS = "noise_totals.txt"
LOW_HZ = 1e3
HIGH_HZ = 1e9
COLUMNS = ("frequency", "onoise_spectrum", "inoise_spectrum")

# The loads make 3.3 to 6.6 % of the output noise power at the four corners, so a share below this floor means
# that ngspice has dropped their noise.
LOAD_SHARE_FLOOR = 1.0       # percent


class SpectrumError(ValueError):
    pass


def read_spectrum(path):
    """Rows of (frequency, output density, input density) from an ngspice wrdata file with vector names."""
    rows = read_wrdata(path, COLUMNS, SpectrumError, "spectrum")
    for number, row in enumerate(rows, start=2):
        if not all(value > 0 for value in row):
            raise SpectrumError(f"{path}, line {number}: expected three positive numbers")
    if rows[0][0] > LOW_HZ * 1.001 or rows[-1][0] < HIGH_HZ * 0.999:
        raise SpectrumError(f"{path}: the spectrum runs from {rows[0][0]:g} to {rows[-1][0]:g} Hz, not {LOW_HZ:g} to {HIGH_HZ:g}")
    return rows


def resistor_share(path):
    """Percent of the integrated output noise power that the poly resistors' bodies and heads make.

    ngspice has dropped the noise of some kit resistors, so this share shows that the loads make theirs.
    """
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no noise totals")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split("=")
        try:
            totals[words[0].strip().lower()] = float(words[1])
        except (IndexError, ValueError):
            raise SpectrumError(f"{path}, line {number}: not a name = number line") from None
    total = totals.get("onoise_total")
    if not total or not math.isfinite(total) or total <= 0:
        raise SpectrumError(f"{path}: no positive onoise_total")
    parts = [value for name, value in totals.items()
             if name.startswith("onoise_total_r.") and name.endswith((".rbody", ".rhead"))]
    if not parts or not all(math.isfinite(value) for value in parts):
        raise SpectrumError(f"{path}: no resistor body or head among the totals, or one is not finite")
    share = 100 * sum(value ** 2 for value in parts) / total ** 2
    if share < LOAD_SHARE_FLOOR:
        raise SpectrumError(f"{path}: the poly resistors make {share:.3g} % of the output noise, below {LOAD_SHARE_FLOOR:g} %")
    return share


def integrate(rows):
    """Output noise in V rms from LOW_HZ to HIGH_HZ, the low-frequency gain, and the input noise in V rms.

    The output density is integrated, and only then divided by the gain at the lowest frequency. Above the pole the
    input-referred density stays flat, so integrating it would count noise that never reaches the latch.
    """
    rows = [row for row in rows if LOW_HZ * 0.999 <= row[0] <= HIGH_HZ * 1.001]
    power = 0.0
    for (f0, out0, _), (f1, out1, _) in zip(rows, rows[1:]):
        # Trapezoids in log frequency, which are exact for a power law.
        power += 0.5 * (out0 ** 2 * f0 + out1 ** 2 * f1) * math.log(f1 / f0)
    gain = rows[0][1] / rows[0][2]
    output = math.sqrt(power)
    return output, gain, output / gain


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        output, gain, noise = integrate(read_spectrum(Path(folder) / SPECTRUM))
        share = resistor_share(Path(folder) / TOTALS)
    except SpectrumError as error:
        sys.exit(str(error))
    print(f"load_noise_pct = {share:.4g}")
    print(f"preamp_gain = {gain:.4g}")
    print(f"output_mv = {output * 1e3:.4g}")
    print(f"input_mv = {noise * 1e3:.4g}")


if __name__ == "__main__":
    main()
