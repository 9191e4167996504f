import subprocess
import sys
from pathlib import Path

import pytest

from net_capacitance import read_capacitors, total

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/net_capacitance/pair.spice"


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout/net_capacitance.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_totals_count_every_capacitor_of_a_net_once():
    pairs = read_capacitors(CASE.read_text())
    assert total(pairs, "OUTP") == pytest.approx(107.0)
    assert total(pairs, "OUTN") == pytest.approx(125.0)


def test_difference_has_the_sign_of_the_first_net_in_either_order():
    forward = run(CASE, "OUTP:OUTN")
    backward = run(CASE, "OUTN:OUTP")
    assert forward.returncode == backward.returncode == 0
    assert forward.stdout.strip() == "OUTP 107.00 fF, OUTN 125.00 fF, difference -18.00 fF (-14.40 %)"
    assert backward.stdout.strip() == "OUTN 125.00 fF, OUTP 107.00 fF, difference +18.00 fF (+14.40 %)"


def test_case_of_net_names_does_not_matter():
    pairs = read_capacitors(CASE.read_text())
    assert total(pairs, "outp") == total(pairs, "OUTP")


@pytest.mark.parametrize("text", [
    ".subckt x A B\nCw0 A B\n.ends x\n",
    ".subckt x A B\nCw0 A B one\n.ends x\n",
    ".subckt x A B\nCw0 A B -1e-15\n.ends x\n",
    ".subckt x A B\n.ends x\n",
    "",
])
def test_garbled_or_empty_netlists_fail(text):
    with pytest.raises(ValueError):
        read_capacitors(text)


def test_missing_net_file_or_pair_fails(tmp_path):
    assert run(CASE, "OUTP:Q1").returncode != 0
    assert run(tmp_path / "none.spice", "OUTP:OUTN").returncode != 0
    assert run(CASE, "OUTP").returncode != 0
