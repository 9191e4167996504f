import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

import antenna
from antenna import AntennaError, cut, parse, summary, worst

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/antenna"
FAULT = ROOT / "tests/faults/antenna_long_gate.patch"
REPORTED = re.compile(r"^antenna cmp_core: (\S+) ratio (\S+) over limit (\S+), gate at \((\S+), (\S+)\)", re.M)


def case(name):
    return (CASES / name).read_text()


def blocks(text):
    """The log split around its violation blocks, each a Cell line and the four lines after it."""
    lines = text.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell: ")]
    head, tail = lines[:starts[0]], lines[starts[-1] + 5:]
    return head, [lines[start:start + 5] for start in starts], tail


# PARSER ON CAPTURED OUTPUT

def test_one_violation():
    result = parse(case("one_violation.log"))
    assert len(result.violations) == 1
    violation = result.violations[0]
    assert (violation.plane, violation.ratio, violation.limit) == ("metal2", 561.634, 400)
    assert violation.gate == (16410, -6666, 16510, -6566)
    assert result.unit == pytest.approx(0.005)
    assert worst(result.violations) is violation
    assert summary("cmp_core", result.violations) == "antenna cmp_core: 1 violation, worst 561.634 against 400 on metal2"


@pytest.mark.parametrize("raised", [0, 1])
@pytest.mark.parametrize("swapped", [False, True])
def test_two_violations_worst_in_either_place(raised, swapped):
    head, found, tail = blocks(case("two_violations.log"))
    found[raised] = [line.replace("ratio 561.634", "ratio 987.5") for line in found[raised]]
    if swapped:
        found.reverse()
    result = parse("".join(head + found[0] + found[1] + tail))
    assert sorted(v.ratio for v in result.violations) == [561.634, 987.5]
    top = worst(result.violations)
    assert top.ratio == 987.5
    assert top.gate == ((16410, -6666, 16510, -6566), (34410, -6666, 34510, -6566))[raised]


def test_worst_is_taken_against_its_own_limit():
    head, found, tail = blocks(case("two_violations.log"))
    found[0] = [line.replace("561.634 > limit 400", "700 > limit 600") for line in found[0]]
    result = parse("".join(head + found[0] + found[1] + tail))
    assert worst(result.violations).ratio == 561.634


def test_no_violation():
    result = parse(case("no_violation.log"))
    assert result.violations == [] and result.marked == 0
    assert summary("cmp_core", result.violations) == "antenna cmp_core: 0 violations"


def garbled():
    one = case("one_violation.log")
    none = case("no_violation.log")
    lines = one.splitlines(keepends=True)
    header = next(index for index, line in enumerate(lines) if line.startswith("Antenna violation"))
    return {
        "empty": "",
        "cut before the check": one.split("Reading extract file.")[0],
        "cut inside a violation": "".join(lines[:header + 2]),
        "cut before the end of the check": one.split("antennacheck finished.")[0],
        "no end line": one.split("ANTENNA END")[0],
        "no unit": one.replace("ANTENNA UNIT 0.004999999888241291\n", ""),
        "garbled ratio": one.replace("ratio 561.634 > limit 400", "ratio 561.6.34 > limit 400"),
        "ratio without a limit": one.replace("ratio 561.634 > limit 400", "ratio 561.634"),
        "gate rect short of a corner": one.replace("Gate rect (16410 -6666) to (16510 -6566)", "Gate rect (16410 -6666) to (16510)"),
        "lines out of order": "".join(lines[:header + 1] + [lines[header + 2], lines[header + 1]] + lines[header + 3:]),
        "unknown line in the check": none.replace("antennacheck finished.", "Gate 7 has no plane\nantennacheck finished."),
        "violation after the check": one + "Effective antenna ratio 900 > limit 400\n",
        "marked areas and no violation": none.replace("ANTENNA END 0", "ANTENNA END 4"),
        "violation and nothing marked": one.replace("ANTENNA END 10", "ANTENNA END 0"),
        "Tcl error": none.split("Reading extract file.")[0] + "ANTENNA ERROR the GDS holds no cell cmp_core\n",
        "no planeorder": none.split("Running antenna checks.")[0]
        + "No planeorder specified for this process:  Cannot run antenna checks!\nANTENNA END 0\n",
    }


@pytest.mark.parametrize("name", list(garbled()))
def test_garbled_or_truncated_output_fails(name):
    with pytest.raises(AntennaError):
        parse(garbled()[name])


# LAYOUT CUTS

def test_cut_keeps_the_metal_up_to_its_plane(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("stack")
    for layer, datatype in [(66, 20), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (89, 44)]:
        cell.add(gdstk.rectangle((0, 0), (1, 1), layer=layer, datatype=datatype))
    cell.add(gdstk.Label("A", (0.5, 0.5), layer=70, texttype=5))
    library.write_gds(tmp_path / "stack.gds")
    (tmp_path / "cut.gds").write_bytes(cut((tmp_path / "stack.gds").read_bytes(), 2))
    kept = gdstk.read_gds(tmp_path / "cut.gds").cells[0]
    assert sorted((p.layer, p.datatype) for p in kept.polygons) == [(66, 20), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)]
    assert kept.labels == []


def test_cut_refuses_a_truncated_gds(tmp_path):
    library = gdstk.Library()
    library.new_cell("stack").add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    library.write_gds(tmp_path / "stack.gds")
    data = (tmp_path / "stack.gds").read_bytes()
    for broken in (data[:len(data) // 2], data[:-4]):
        with pytest.raises(AntennaError):
            cut(broken, 2)


# CHECK THAT CANNOT RUN

def project(folder, layout=True):
    (folder / "signoff").mkdir(parents=True)
    (folder / "signoff/cmp_core.toml").write_text('[library]\ncells = ["cmp_core"]\nlayout = "build/gds/{cell}.gds"\n')
    if layout:
        library = gdstk.Library()
        library.new_cell("cmp_core").add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
        (folder / "build/gds").mkdir(parents=True)
        library.write_gds(folder / "build/gds/cmp_core.gds")
    return folder


def fake_magic(folder, body):
    tools = folder / "tools"
    tools.mkdir()
    (tools / "magic").write_text("#!/bin/sh\n" + body)
    (tools / "magic").chmod(0o755)
    return str(tools) + os.pathsep + os.environ["PATH"]


def test_fails_without_magic(tmp_path, monkeypatch, capsys):
    folder = project(tmp_path / "project")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert antenna.main(["--root", str(folder)]) == 2
    assert "check failed, Magic is not on the path" in capsys.readouterr().out


def test_fails_without_the_gds(tmp_path, capsys):
    folder = project(tmp_path / "project", layout=False)
    assert antenna.main(["--root", str(folder)]) == 2
    assert re.search(r"^antenna cmp_core: check failed, no GDS at ", capsys.readouterr().out, re.M)


@pytest.mark.parametrize("body", [
    "echo 'Running antenna checks.'\nkill -SEGV $$\n",
    "echo 'Running antenna checks.'\nexit 0\n",
    "exit 1\n",
])
def test_fails_when_magic_crashes(tmp_path, monkeypatch, capsys, body):
    folder = project(tmp_path / "project")
    monkeypatch.setenv("PATH", fake_magic(tmp_path, body))
    assert antenna.main(["--root", str(folder)]) == 2
    assert "antenna cmp_core: check failed" in capsys.readouterr().out


def test_fails_when_the_gds_lacks_the_cell(tmp_path, capsys):
    folder = project(tmp_path / "project", layout=False)
    library = gdstk.Library()
    library.new_cell("other").add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    (folder / "build/gds").mkdir(parents=True)
    library.write_gds(folder / "build/gds/cmp_core.gds")
    assert antenna.main(["--root", str(folder)]) == 2
    assert "Magic stopped: the GDS holds no cell cmp_core" in capsys.readouterr().out


def test_fails_when_magic_times_out(tmp_path, monkeypatch, capsys):
    folder = project(tmp_path / "project")
    monkeypatch.setenv("PATH", fake_magic(tmp_path, "exec sleep 30\n"))
    monkeypatch.setattr(antenna, "TIME_LIMIT", 1)
    assert antenna.main(["--root", str(folder)]) == 2
    assert "Magic took over 1 s" in capsys.readouterr().out


# PLANTED LONG GATE AND TODAY'S LAYOUT
# Both run the real Magic on the whole core, so a missing Magic or kit fails them.

def check_copy(folder, patch=None):
    for name in ("layout", "cells"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/cmp_core.toml", folder / "signoff")
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True, text=True)
    subprocess.run([sys.executable, "layout/cmp_core.py", "--netlist", "cells/cmp_core.spice", "--out", "build/gds/cmp_core.gds"],
                   cwd=folder, check=True, capture_output=True, text=True)
    return subprocess.run([sys.executable, "layout/antenna.py"], cwd=folder, capture_output=True, text=True, timeout=3600)


@pytest.fixture(scope="module")
def checks(tmp_path_factory):
    assert shutil.which("magic"), "Magic is not on the path"
    assert os.environ.get("PDK_ROOT") and (Path(os.environ["PDK_ROOT"]) / antenna.RCFILE).is_file(), "no sky130A Magic rc file"
    return {"today": check_copy(tmp_path_factory.mktemp("today")),
            "planted": check_copy(tmp_path_factory.mktemp("planted"), FAULT)}


def test_planted_long_gate_fails(checks):
    today, planted = checks["today"], checks["planted"]
    assert "check failed" not in today.stdout + planted.stdout, today.stdout + planted.stdout
    assert planted.returncode == 1, planted.stdout
    before = {(plane, x, y) for plane, _, _, x, y in REPORTED.findall(today.stdout)}
    added = [found for found in REPORTED.findall(planted.stdout) if (found[0], found[3], found[4]) not in before]
    assert [(plane, float(ratio) > float(limit)) for plane, ratio, limit, _, _ in added] == [("metal2", True)], planted.stdout


def test_todays_layout_passes(checks):
    today = checks["today"]
    assert today.returncode == 0, today.stdout
    assert today.stdout.strip().splitlines()[-1] == "antenna cmp_core: 0 violations"
