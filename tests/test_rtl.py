import os
import re
import subprocess
from pathlib import Path

import pytest

from netlist_to_spice import KIT_SPICE, read_kit_pins
from trim import DEC_LOAD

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


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    netlist = ROOT / "build/ragtrack_ctrl.v"
    assert netlist.is_file(), "build/ragtrack_ctrl.v is missing, and make logic runs the flow"
    sources = [netlist, KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    return simulate(tmp_path_factory.mktemp("routed"), sources, ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])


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


# ROUTED NETLIST

@pytest.mark.parametrize("case", CASES)
def test_routed_case(routed, case):
    assert routed["cases"].get(case) == "pass", routed["log"]


def test_routed_totals(routed):
    assert routed["failures"] == 0 and routed["unknowns"] == 0, routed["log"]
    assert routed["returncode"] == 0


def test_search_decks_load_dec_as_the_routed_logic():
    """The trim and track searches put the one cell that DEC drives in the routed logic on DEC, on the same pin."""
    netlist = ROOT / "build/ragtrack_ctrl.spice"
    assert netlist.is_file(), "build/ragtrack_ctrl.spice is missing, and make logic writes it"
    pins = read_kit_pins(KIT_SPICE)
    loads = []
    for line in netlist.read_text().replace("\n+", " ").splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "DEC" in fields[1:-1]:
            loads.append((fields[-1], pins[fields[-1]][fields[1:-1].index("DEC")]))
    fields = DEC_LOAD.split()
    assert loads == [(fields[-1], pins[fields[-1]][fields[1:-1].index("DEC")])]
