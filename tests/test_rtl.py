import os
import re
import subprocess
from pathlib import Path

import pytest

from netlist_to_spice import KIT_SPICE, read_kit_pins
from trim import DEC_LOAD
from rtl import LOGIC_CASES, RESET_CASES, LogicError, main, summary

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
    return {**simulate(work, sources, ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]), "netlist": work / "ragtrack_ctrl.v"}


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
# SUMMARY OF A LOGIC RUN

def logic_output(failing=(), failures=0):
    lines = [f"SETTLE {LOGIC_CASES[0]} 0.00 to 0.00 mA in 3 clocks, limit 40"]
    lines += [f"CASE {name} {'fail' if name in failing else 'pass'}" for name in LOGIC_CASES]
    lines += [f"failures {failures}", "tests/rtl/tb_ragtrack.sv:425: $finish called at 5569250000 (1ps)"]
    return "\n".join(lines) + "\n"


def test_summary_reads_the_count_and_the_failing_cases():
    assert summary(logic_output(), "failures", LOGIC_CASES) == (0, [])
    assert summary(logic_output(["handover", "random_seed2"], 7), "failures", LOGIC_CASES) == (7, ["handover", "random_seed2"])
    reset = "\n".join(f"CASE {name} {'fail' if name == 'release_500ns' else 'pass'}" for name in RESET_CASES)
    assert summary(reset + "\nunknown_outputs 2\n", "unknown_outputs", RESET_CASES) == (2, ["release_500ns"])


@pytest.mark.parametrize("broken", [
    "",
    logic_output().replace("failures 0\n", ""),
    logic_output() + "failures 0\n",
    logic_output().replace("failures 0", "failures none"),
    logic_output().replace("failures 0", "failures 0 1"),
    logic_output().replace("failures 0", "failures -1"),
    logic_output().replace("CASE handover pass", "CASE handover"),
    logic_output().replace("CASE handover pass", "CASE handover passed"),
    logic_output().replace("CASE handover pass\n", ""),
    logic_output() + "CASE handover pass\n",
    logic_output() + "CASE extra pass\n",
    logic_output(["handover"], 0),
    logic_output([], 3),
    logic_output() + "FATAL: tests/rtl/tb_ragtrack.sv:432: the stimulus did not end within 20000 clocks\n",
    "ERROR: tests/rtl/tb_ragtrack.sv:12: unknown module\n" + logic_output(),
])
def test_summary_of_a_missing_or_garbled_run_fails(broken):
    with pytest.raises(LogicError):
        summary(broken, "failures", LOGIC_CASES)


def test_summary_takes_only_its_own_total():
    with pytest.raises(LogicError):
        summary(logic_output(), "unknown_outputs", LOGIC_CASES)


# RUN SCRIPT

def figures(text):
    return dict(re.findall(r"^(\w+) = (\d+)$", text, re.M))


def test_script_on_the_rtl_and_the_netlist(gates, tmp_path, capsys):
    main(["--netlist", str(gates["netlist"]), "--out", str(tmp_path)])
    assert figures(capsys.readouterr().out) == {"failures": "0", "unknown_outputs": "0"}


def test_script_counts_a_slip_in_the_netlist_alone(tmp_path, capsys):
    copy = tmp_path / "copy"
    for path in ("rtl/ragtrack_ctrl.sv", "scripts/synth.tcl"):
        (copy / path).parent.mkdir(parents=True, exist_ok=True)
        (copy / path).write_text((ROOT / path).read_text())
    patch = (ROOT / "tests/faults/step_down_from_16.patch").read_text()
    subprocess.run(["patch", "-p1"], input=patch, cwd=copy, check=True, capture_output=True, text=True)
    subprocess.run(["yosys", "-q", "-c", "scripts/synth.tcl"], cwd=copy, check=True, capture_output=True)
    main(["--netlist", str(copy / "build/synth/ragtrack_ctrl.v"), "--out", str(tmp_path / "run")])
    out = capsys.readouterr().out
    counts = dict(re.findall(r"^(\w+) on \S+: (\d+) ", out, re.M))
    assert counts["logic_rtl"] == "0" and int(counts["logic_gates"]) > 0
    assert figures(out) == {"failures": counts["logic_gates"], "unknown_outputs": "0"}


@pytest.mark.parametrize("netlist", [None, "module ragtrack_ctrl(CLK);\n  input CLK\nendmodule\n"])
def test_script_without_a_netlist_prints_no_figure(netlist, tmp_path, capsys):
    path = tmp_path / "ragtrack_ctrl.v"
    if netlist is not None:
        path.write_text(netlist)
    with pytest.raises(LogicError):
        main(["--netlist", str(path), "--out", str(tmp_path / "run")])
    assert figures(capsys.readouterr().out) == {}
