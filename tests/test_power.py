import pytest

from power import FIGURES, PowerError, deck, figures, tracking

GOOD = """Circuit: * ragtrack power while tracking
chip_current        =  -6.01200e-05 from=  3.85000e-06 to=  5.85000e-06
total_uw            =  1.106800e+02
dout_first          =  2.10000e-03
dout_second         =  1.79900e+00
sink_first          =  2.80300e+01
sink_second         =  2.00200e+01
"""


def test_reads_each_figure():
    values = figures(GOOD)
    assert set(values) == set(FIGURES)
    assert values["total_uw"] == pytest.approx(110.68)
    assert values["dout_first"] == pytest.approx(2.1e-3)
    assert values["sink_second"] == pytest.approx(20.02)


# TRACKING IN THE WINDOW

def test_bobble_in_either_order_tracks():
    values = figures(GOOD)
    tracking(values, 1.8)
    swapped = {**values, "dout_first": values["dout_second"], "dout_second": values["dout_first"],
               "sink_first": values["sink_second"], "sink_second": values["sink_first"]}
    tracking(swapped, 1.8)


@pytest.mark.parametrize("change", [
    {"dout_first": 1.8},                           # DEC stuck high
    {"dout_second": 0.0},                          # DEC stuck low
    {"dout_first": 1.8, "dout_second": 0.0},       # DEC of the wrong sign
    {"sink_first": 20.02},                         # count stuck at 16
    {"sink_second": 28.03},                        # count stuck at 24
    {"sink_first": 36.0},                          # bobble one LSB too high
    {"sink_first": 24.0, "sink_second": 16.0},     # counts 16 and 24 without the half-LSB units
    {"sink_first": 16.0, "sink_second": 12.0},     # count moving by half an LSB
    {"dout_first": 0.9},                           # DOUT between the rails
])
def test_power_without_tracking_fails(change):
    with pytest.raises(PowerError):
        tracking({**figures(GOOD), **change}, 1.8)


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
