import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import latch_delay_table as latch  # noqa: E402

VDD = 1.8


def waveform(fall_ns, falling="q1", current=-1e-6):
    """Clock rising from 10 to 12 ns, one output falling linearly over 0.2 ns from fall_ns."""
    rows = []
    for step in range(2001):
        time = step * 1e-11
        ns = time * 1e9
        clock = min(max((ns - 10) / 2, 0), 1) * VDD
        falling_value = VDD * (1 - min(max((ns - fall_ns) / 0.2, 0), 1))
        q1, q2 = (falling_value, VDD) if falling == "q1" else (VDD, falling_value)
        rows.append([time, clock, q1, q2, current])
    return rows


def test_known_delay():
    delay, _ = latch.measure(waveform(12.0), VDD)
    # The clock is at half supply at 11 ns, the difference at half supply at 12.1 ns.
    assert delay == pytest.approx(1.1e-9, rel=0.01)


def test_charge():
    _, charge = latch.measure(waveform(12.0, current=-2e-6), VDD)
    assert charge == pytest.approx(2e-6 * 20e-9, rel=0.01)


def test_wrong_way_fails():
    with pytest.raises(latch.TableError, match="wrong way"):
        latch.measure(waveform(12.0, falling="q2"), VDD)


def test_no_decision_fails():
    with pytest.raises(latch.TableError, match="did not decide"):
        latch.measure(waveform(30.0), VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(latch.TableError):
        latch.read_waveform(tmp_path / "absent.txt")
    path = tmp_path / "step0.txt"
    path.write_text("\n".join(" ".join(f"{value:g}" for value in row) for row in waveform(12.0)[:50]) + "\n0 1 x 2 3\n")
    with pytest.raises(latch.TableError, match="not a number"):
        latch.read_waveform(path)
    path.write_text("\n".join(" ".join(f"{value:g}" for value in row[:4]) for row in waveform(12.0)[:50]) + "\n")
    with pytest.raises(latch.TableError, match="columns"):
        latch.read_waveform(path)
