import pytest

from power import FIGURES, PowerError, deck, figures

GOOD = """Circuit: * ragtrack power while tracking
chip_current        =  -6.01200e-05 from=  3.85000e-06 to=  5.85000e-06
total_uw            =  1.106800e+02
dout_down           =  2.10000e-03
dout_up             =  1.79900e+00
code_at_end         =  1.80000e+00
"""


def test_reads_each_figure():
    values = figures(GOOD)
    assert set(values) == set(FIGURES)
    assert values["total_uw"] == pytest.approx(110.68)
    assert values["dout_down"] == pytest.approx(2.1e-3)
    assert values["dout_up"] == pytest.approx(1.799)


@pytest.mark.parametrize("broken", [
    GOOD.replace("total_uw            =  1.106800e+02\n", ""),
    GOOD.replace("1.106800e+02", "failed"),
    GOOD + "total_uw = 1.2e+02\n",
    GOOD + "Error: no such vector i(vchip)\n",
    GOOD + "doAnalyses: TRAN:  Timestep too small\n",
    "",
])
def test_missing_or_garbled_output_fails(broken):
    with pytest.raises(PowerError):
        figures(broken)


def test_deck_takes_the_corner_and_absolute_includes():
    text = "* title\n.include ../cells/ragtrack.spice\n.include ../build/ragtrack_ctrl.spice\n" \
           ".include ../build/stdcells.spice\n.param vdd=1.8\nVsupply source 0 {vdd}\n.end\n"
    settings = {"header": "/run/header.spice", "netlist": "/run/cells.spice"}
    lines = deck(settings, text).split("\n")
    assert lines[0] == "* title"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert all(line.startswith(".include /") for line in lines[3:6])
    assert ".param vdd=1.8" not in lines and "Vsupply source 0 {vdd}" in lines


def test_deck_with_other_includes_fails():
    with pytest.raises(PowerError):
        deck({"header": "h", "netlist": "n"}, "* title\n.include ../cells/ragtrack.spice\n.end\n")
