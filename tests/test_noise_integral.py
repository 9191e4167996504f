import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

import noise_integral  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "noise_integral.py"
GAIN = 6.0
DENSITY = 15e-9  # V/rtHz at the input
POLE_HZ = 12e6


def one_pole(folder, points_per_decade=20):
    lines = ["frequency onoise_spectrum inoise_spectrum"]
    count = 6 * points_per_decade
    for index in range(count + 1):
        frequency = 1e3 * 10 ** (6 * index / count)
        output = GAIN * DENSITY / math.sqrt(1 + (frequency / POLE_HZ) ** 2)
        lines.append(f"{frequency:.10e} {output:.10e} {DENSITY:.10e}")
    path = folder / noise_integral.SPECTRUM
    path.write_text("\n".join(lines) + "\n")
    return path


def totals(folder, lines=None):
    lines = lines if lines is not None else [
        "onoise_total = 1.000000e-04",
        "onoise_total_r.xcmp.x154.x0.rbody = 3.000000e-05",
        "onoise_total_r.xcmp.x154.x0.rbody_thermal = 3.000000e-05",
        "onoise_total_r.xcmp.x154.x0.rhead = 0.000000e+00",
        "onoise_total_r.xcmp.x253.x0.rbody = 4.000000e-05",
        "onoise_total_m.xcmp.x12.msky130_fd_pr__nfet_01v8 = 8.000000e-05",
        "inoise_total = 1.600000e-05",
    ]
    path = folder / noise_integral.TOTALS
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_input_v():
    band = math.atan(1e9 / POLE_HZ) - math.atan(1e3 / POLE_HZ)
    return DENSITY * math.sqrt(POLE_HZ * band)


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def test_one_pole_integral(tmp_path):
    output, gain, noise = noise_integral.integrate(noise_integral.read_spectrum(one_pole(tmp_path)))
    assert gain == pytest.approx(GAIN, rel=1e-6)
    assert noise == pytest.approx(expected_input_v(), rel=0.005)
    assert output == pytest.approx(GAIN * expected_input_v(), rel=0.005)


def test_flat_input_density_is_not_integrated(tmp_path):
    flat = DENSITY * math.sqrt(1e9 - 1e3)
    _, _, noise = noise_integral.integrate(noise_integral.read_spectrum(one_pole(tmp_path)))
    assert noise < flat / 4


def test_printed_figure(tmp_path):
    one_pole(tmp_path)
    totals(tmp_path)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["input_mv"]) == pytest.approx(expected_input_v() * 1e3, rel=0.005)
    assert float(figures["load_noise_pct"]) == pytest.approx(25.0)


def test_resistor_share_counts_bodies_and_heads_once(tmp_path):
    assert noise_integral.resistor_share(totals(tmp_path)) == pytest.approx(25.0)


@pytest.mark.parametrize("lines", [
    [],
    ["onoise_total_r.xcmp.x154.x0.rbody = 3e-05"],
    ["onoise_total = 1e-04", "onoise_total_m.xcmp.x12.msky130_fd_pr__nfet_01v8 = 8e-05"],
    ["onoise_total = 1e-04", "onoise_total_r.xcmp.x154.x0.rbody = nan?"],
    ["onoise_total = 0", "onoise_total_r.xcmp.x154.x0.rbody = 3e-05"],
])
def test_garbled_totals_fail(tmp_path, lines):
    with pytest.raises(noise_integral.SpectrumError):
        noise_integral.resistor_share(totals(tmp_path, lines))


def test_missing_totals_fail(tmp_path):
    one_pole(tmp_path)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "input_mv" not in done.stdout


def test_missing_spectrum_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "input_mv" not in done.stdout


def test_garbled_spectrum_fails(tmp_path):
    path = one_pole(tmp_path)
    lines = path.read_text().splitlines()
    lines[30] = "1.2e5 nan 3e-9"
    path.write_text("\n".join(lines) + "\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "input_mv" not in done.stdout


def test_short_band_fails(tmp_path):
    path = one_pole(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-20]) + "\n")
    with pytest.raises(noise_integral.SpectrumError):
        noise_integral.read_spectrum(path)


def test_wrong_columns_fail(tmp_path):
    path = one_pole(tmp_path)
    path.write_text(path.read_text().replace("onoise_spectrum", "v(out)", 1))
    with pytest.raises(noise_integral.SpectrumError):
        noise_integral.read_spectrum(path)


# RESISTOR SHARE FLOOR

def test_silent_loads_fail(tmp_path):
    lines = ["onoise_total = 1.000000e-04",
             "onoise_total_r.xcmp.x154.x0.rbody = 0.000000e+00",
             "onoise_total_r.xcmp.x253.x0.rbody = 0.000000e+00",
             "onoise_total_m.xcmp.x12.msky130_fd_pr__nfet_01v8 = 1.000000e-04"]
    with pytest.raises(noise_integral.SpectrumError):
        noise_integral.resistor_share(totals(tmp_path, lines))


@pytest.mark.parametrize("volts, passes", [(0.9e-5, False), (1.1e-5, True)])
def test_share_about_the_floor(tmp_path, volts, passes):
    # 1e-5 V of 1e-4 V is 1 % of the noise power.
    lines = ["onoise_total = 1.000000e-04", f"onoise_total_r.xcmp.x154.x0.rbody = {volts:.6e}"]
    if passes:
        assert noise_integral.resistor_share(totals(tmp_path, lines)) == pytest.approx(100 * (volts / 1e-4) ** 2)
    else:
        with pytest.raises(noise_integral.SpectrumError):
            noise_integral.resistor_share(totals(tmp_path, lines))


def test_silent_loads_print_no_noise(tmp_path):
    one_pole(tmp_path)
    totals(tmp_path, ["onoise_total = 1.000000e-04", "onoise_total_r.xcmp.x154.x0.rbody = 0.000000e+00"])
    done = run(tmp_path)
    assert done.returncode != 0 and "input_mv" not in done.stdout
