import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/ragtrack_ctrl.sv"
BENCH = ROOT / "tests/rtl/tb_ragtrack_ctrl.sv"
KIT_VERILOG = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CASES = ["no_load", "overload", "handover", "test_0x13", "test_0xFF"]


def run(command, **options):
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, **options)
    assert result.returncode == 0 or command[0] == "vvp", result.stdout + result.stderr
    return result


def simulate(work, sources, defines=()):
    image = work / "bench.vvp"
    run(["iverilog", "-g2012", *defines, "-o", str(image), str(BENCH), *map(str, sources)])
    result = run(["vvp", "-n", str(image)])
    return {
        "returncode": result.returncode,
        "cases": dict(re.findall(r"^CASE (\S+) (pass|fail)$", result.stdout, re.M)),
        "failures": int(re.search(r"^failures (\d+)$", result.stdout, re.M).group(1)),
        "unknowns": int(re.search(r"^unknown_outputs (\d+)$", result.stdout, re.M).group(1)),
        "log": result.stdout,
    }


@pytest.fixture(scope="module")
def rtl(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("rtl"), [RTL])


@pytest.fixture(scope="module")
def gates(tmp_path_factory):
    work = tmp_path_factory.mktemp("gates")
    run(["yosys", "-q", "-c", "scripts/synth.tcl"], env={**os.environ, "SYNTH_DIR": str(work)})
    sources = [work / "ragtrack_ctrl.v", KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    return simulate(work, sources, ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])


# RTL

@pytest.mark.parametrize("case", CASES)
def test_rtl_case(rtl, case):
    assert rtl["cases"].get(case) == "pass", rtl["log"]


def test_rtl_totals(rtl):
    assert set(rtl["cases"]) == set(CASES)
    assert rtl["failures"] == 0 and rtl["unknowns"] == 0, rtl["log"]
    assert rtl["returncode"] == 0


# SYNTHESISED NETLIST

@pytest.mark.parametrize("case", CASES)
def test_gate_case(gates, case):
    assert gates["cases"].get(case) == "pass", gates["log"]


def test_gate_totals(gates):
    assert gates["failures"] == 0 and gates["unknowns"] == 0, gates["log"]
    assert gates["returncode"] == 0
