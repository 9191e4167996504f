import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from dac_step import COLUMNS, SETTLED, WAVES, StepError, read_settled, read_waves, residuals, worst

ROOT = Path(__file__).resolve().parents[1]
RAIL = 1.8
TAU = 0.35e-6
STEP = 10e-9


def settled_current(code):
    """A settled current a little off the ideal, as the transistors give."""
    return (code + (4 if code >= 16 else 0.5)) * 1e-6 + 3e-9


def pins(code):
    coarse, fine = divmod(code, 8)
    bits = [coarse >> index & 1 for index in range(5)] + [fine >> index & 1 for index in range(3)]
    bits += [int(code >= 16), int(code < 16)]
    return [RAIL * bit for bit in bits]


def waves(codes, kicks, tau=TAU):
    """Rows for one code a microsecond, moving at whole microseconds, where the current after each move decays from
    the settled current plus its kick with the time constant tau."""
    rows, time = [], 0.0
    while time < len(codes) * 1e-6 - STEP / 2:
        clock = int(time / 1e-6 + 1e-9)
        current = settled_current(codes[clock]) + kicks[clock] * math.exp(-(time - clock * 1e-6) / tau)
        rows.append((time, RAIL, RAIL - current * 1e3, *pins(codes[clock])))
        time += STEP
    return rows


def write_waves(folder, rows, header=COLUMNS):
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / WAVES).write_text("\n".join(lines) + "\n")


def write_settled(folder, codes):
    (folder / SETTLED).write_text("".join(f"settled{code} = {settled_current(code):.10e}\n" for code in codes))


def test_residual_on_a_known_exponential():
    codes = [144, 152, 144, 152]
    kicks = [0.0, 2e-6, -2e-6, 2e-6]
    expected = 2e-6 * math.exp(-0.5e-6 / TAU) / 8e-6
    moves = residuals(waves(codes, kicks), {code: settled_current(code) for code in (144, 152)})
    assert [(before, after) for _, before, after, _ in moves] == [(144, 152), (152, 144), (144, 152)]
    assert [residual for *_, residual in moves] == pytest.approx([expected, -expected, expected], rel=1e-3)


def test_residual_below_16_is_in_fine_lsb():
    codes = [15, 16, 15]
    kicks = [0.0, 0.4e-6, -0.4e-6]
    moves = residuals(waves(codes, kicks), {code: settled_current(code) for code in (15, 16)})
    decay = math.exp(-0.5e-6 / TAU)
    assert [residual for *_, residual in moves] == pytest.approx([0.4 * decay / 8, -0.4 * decay], rel=1e-3)


def test_a_jump_is_not_a_move():
    codes = [24, 120, 120, 128]
    kicks = [0.0, 50e-6, 0.0, 1e-6]
    moves = residuals(waves(codes, kicks), {code: settled_current(code) for code in (120, 128)})
    assert [(before, after) for _, before, after, _ in moves] == [(120, 128)]


def test_worst_is_picked_in_both_orders():
    assert worst([0.01, -0.03]) == pytest.approx(0.03)
    assert worst([-0.03, 0.01]) == pytest.approx(0.03)
    settled = {code: settled_current(code) for code in (144, 152)}
    small, large = 0.5e-6, -3e-6
    first = residuals(waves([144, 152, 144], [0.0, small, large]), settled)
    second = residuals(waves([144, 152, 144], [0.0, large, small]), settled)
    expected = 3e-6 * math.exp(-0.5e-6 / TAU) / 8e-6
    assert worst(residual for *_, residual in first) == pytest.approx(expected, rel=1e-3)
    assert worst(residual for *_, residual in second) == pytest.approx(expected, rel=1e-3)


def test_missing_files_fail(tmp_path):
    with pytest.raises(StepError, match="no waveforms"):
        read_waves(tmp_path / WAVES)
    with pytest.raises(StepError, match="no settled currents"):
        read_settled(tmp_path / SETTLED)


def test_garbled_waves_fail(tmp_path):
    rows = waves([144, 152], [0.0, 0.0])
    write_waves(tmp_path, rows, header=COLUMNS[:-1])
    with pytest.raises(StepError, match="header"):
        read_waves(tmp_path / WAVES)
    write_waves(tmp_path, rows)
    text = (tmp_path / WAVES).read_text().splitlines()
    garbled = text[:5] + [text[5].replace(text[5].split()[2], "volts")] + text[6:]
    (tmp_path / WAVES).write_text("\n".join(garbled) + "\n")
    with pytest.raises(StepError, match="not a number"):
        read_waves(tmp_path / WAVES)
    short = text[:5] + [" ".join(text[5].split()[:-1])] + text[6:]
    (tmp_path / WAVES).write_text("\n".join(short) + "\n")
    with pytest.raises(StepError, match="finite numbers"):
        read_waves(tmp_path / WAVES)


def test_garbled_settled_currents_fail(tmp_path):
    (tmp_path / SETTLED).write_text("settled144 = 1.48e-04\nsettled152 1.56e-04\n")
    with pytest.raises(StepError, match="not a settled current"):
        read_settled(tmp_path / SETTLED)
    (tmp_path / SETTLED).write_text("settled144 = 1.48e-04\nsettled152 = lots\n")
    with pytest.raises(StepError, match="not a number"):
        read_settled(tmp_path / SETTLED)


def test_code_without_settled_current_fails():
    with pytest.raises(StepError, match="no settled current for count 152"):
        residuals(waves([144, 152], [0.0, 1e-6]), {144: settled_current(144)})


def test_half_pin_against_the_range_fails():
    rows = [row[:11] + (0.0, RAIL) for row in waves([144, 152], [0.0, 0.0])]
    with pytest.raises(StepError, match="COARSE_HALF"):
        residuals(rows, {code: settled_current(code) for code in (144, 152)})


def test_run_without_moves_fails():
    with pytest.raises(StepError, match="no tracking move"):
        residuals(waves([144, 144, 144], [0.0, 0.0, 0.0]), {144: settled_current(144)})


def test_script_prints_the_figure_and_fails_without_its_files(tmp_path):
    script = ROOT / "benches/dac_step.py"
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    failed = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert failed.returncode != 0
    assert "residual_lsb" not in failed.stdout
    write_waves(tmp_path, waves([144, 152, 144], [0.0, 1e-6, -2e-6]))
    write_settled(tmp_path, [144, 152])
    passed = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True, check=True)
    figure = float(passed.stdout.split("residual_lsb = ")[1])
    assert figure == pytest.approx(2e-6 * math.exp(-0.5e-6 / TAU) / 8e-6, rel=1e-3)
