import shutil
import subprocess
import sys
from pathlib import Path

import flow_report
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"


def work_folder(tmp_path, skip=None):
    """A flow folder holding the test reports where the flow writes them."""
    places = {"route.json": f"logs/{flow_report.DESIGN}/5_2_route.json",
              "drc.lyrdb": f"reports/{flow_report.DESIGN}/6_drc.lyrdb",
              "slack_by_corner.rpt": f"reports/{flow_report.DESIGN}/slack_by_corner.rpt"}
    for case, place in places.items():
        if case != skip:
            (tmp_path / place).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / case, tmp_path / place)
    return tmp_path


def report(tmp_path):
    return subprocess.run([sys.executable, ROOT / "benches/flow_report.py", tmp_path], capture_output=True, text=True)


# KNOWN ANSWERS

def test_route_violations():
    counts = flow_report.route_violations((CASES / "route.json").read_text())
    assert counts == {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}


def test_drc_markers():
    assert flow_report.drc_markers((CASES / "drc.lyrdb").read_text()) == 2


def test_empty_drc_report():
    assert flow_report.drc_markers("<report-database><items>\n</items></report-database>") == 0


def test_worst_slacks():
    slacks = flow_report.worst_slacks((CASES / "slack_by_corner.rpt").read_text())
    assert slacks == {"setup_slack_ns": 96.512, "hold_slack_ns": 0.103}


@pytest.mark.parametrize("slow, fast", [(-0.2, 0.4), (0.4, -0.2)])
def test_worst_in_both_orders(slow, fast):
    text = (f"setup_slack_ns slow {slow}\nhold_slack_ns slow {fast}\n"
            f"setup_slack_ns fast {fast}\nhold_slack_ns fast {slow}\n")
    assert flow_report.worst_slacks(text) == {"setup_slack_ns": -0.2, "hold_slack_ns": -0.2}


def test_command_line(tmp_path):
    result = report(work_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-3:] == ["violations = 7", "setup_slack_ns = 96.5120", "hold_slack_ns = 0.1030"]


# GARBLED AND MISSING INPUT

@pytest.mark.parametrize("text, message", [
    ('{"detailedroute__route__drc_errors": 0}', "antenna"),
    ('{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}', "drc_errors"),
    ('{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}', "drc_errors"),
    ('{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0', "not JSON"),
    ("[0, 0]", "not a table"),
])
def test_bad_route_metrics(text, message):
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.route_violations(text)


@pytest.mark.parametrize("text, message", [
    ("<report-database><categories/></report-database>", "no list"),
    ("<other><items/></other>", "no list"),
    ("<report-database><items><item>", "not XML"),
    ("", "not XML"),
])
def test_bad_drc_report(text, message):
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.drc_markers(text)


GOOD_SLACKS = (CASES / "slack_by_corner.rpt").read_text()


@pytest.mark.parametrize("text, message", [
    (GOOD_SLACKS.replace("hold_slack_ns fast 0.1030\n", ""), "lacks hold_slack_ns at fast"),
    (GOOD_SLACKS.replace("fast", "typical"), "not understood"),
    (GOOD_SLACKS + "worst slack max 96.70\n", "not understood"),
    (GOOD_SLACKS.replace("0.3100", "0.31 ns"), "not understood"),
    (GOOD_SLACKS.replace("0.3100", "n/a"), "no number"),
    (GOOD_SLACKS.replace("0.3100", "1e+30"), "no path"),
    (GOOD_SLACKS.replace("0.3100", "nan"), "no path"),
    (GOOD_SLACKS + "hold_slack_ns slow 0.5\n", "twice"),
    ("", "lacks"),
])
def test_bad_slack_report(text, message):
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.worst_slacks(text)


@pytest.mark.parametrize("skip", ["route.json", "drc.lyrdb", "slack_by_corner.rpt"])
def test_missing_report_fails(tmp_path, skip):
    result = report(work_folder(tmp_path, skip))
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "cannot read" in result.stderr
