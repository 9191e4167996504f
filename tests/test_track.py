from pathlib import Path

import pytest

import trim
from settling import HOLD, SettlingError, settle
from track import SEARCH_BLOCKS, SUPPLY, deck, load_step
from trim import deck as search_deck

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = {"header": "header.spice", "netlist": "cells.spice", "vdd": "1.8"}
NETLIST = "cells_without_dummies.spice"

RAMP = [0, 1, 2, 4, 8, 16, 24, 32, 40, 48, 56, 64, 72, 80, 88, 96, 104, 112, 120, 128, 136, 144, 152, 144, 152, 144,
        152, 144, 152, 144]


class Session:
    """Records commands and how far the run has got."""

    def __init__(self):
        self.commands, self.reached = [], None

    def command(self, text):
        self.commands.append(text)
        if text.startswith("stop when time > "):
            self.reached = float(text.split()[-1])


class Chip:
    def __init__(self, session, codes, readings):
        self.session, self.all = session, dict(zip(readings, codes))

    def codes(self, at):
        if any(moment > self.session.reached for moment in at):
            raise AssertionError("a reading beyond the pause was asked for")
        return [self.all[moment] for moment in at]


def run(codes):
    readings = [float(index) for index in range(1, len(codes) + 1)]
    session = Session()
    return load_step(session, Chip(session, codes, readings), readings), session.commands


def test_stops_once_the_hold_is_met():
    codes, commands = run(RAMP)
    assert codes == RAMP[:21 + HOLD]
    assert RAMP[21] == 144 and RAMP[20] == 136
    assert sum(command == "resume" for command in commands) == 21
    assert sum(command.startswith("tran ") for command in commands) == 1


def test_first_pause_is_the_hold_th_reading():
    _, commands = run(RAMP)
    stops = [command for command in commands if command.startswith("stop when")]
    assert stops[0] == f"stop when time > {float(HOLD)}"
    assert commands.index(stops[0]) < [index for index, command in enumerate(commands) if command.startswith("tran ")][0]


def test_late_excursion_runs_on():
    codes = RAMP[:24] + [160] + RAMP[25:]
    result, _ = run(codes)
    assert result == codes[:25 + HOLD]


def test_never_settled_runs_to_the_end():
    codes = RAMP[:20]
    result, commands = run(codes)
    assert result == codes
    assert commands[-1] == "delete all"
    with pytest.raises(SettlingError):
        settle(result, 150)


def instances(text):
    """The subcircuit of each instance line at the top of a deck, in order, with continuation lines joined."""
    joined = text.replace("\n+", " ").split("\n")
    return [[word for word in line.split() if "=" not in word][-1] for line in joined if line.startswith(("X", "x"))]


def draws(text):
    """Kit devices and blocks in the order in which ngspice draws their mismatch, with the top level expanded."""
    top = (ROOT / "cells/ragtrack.spice").read_text()
    body = top[top.index("\n", top.index(".subckt ragtrack")):top.index(".ends ragtrack")]
    order = []
    for name in instances(text):
        order += instances(body) if name == "ragtrack" else [name]
    return order


@pytest.fixture
def built(tmp_path, monkeypatch):
    """A tree whose build folder holds the standard cells that the search deck asks for."""
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "stdcells.spice").write_text("")
    monkeypatch.setattr(trim, "ROOT", tmp_path)


def test_search_deck_draws_mismatch_in_the_order_of_the_whole_circuit(built):
    whole = draws(deck(SETTINGS, NETLIST))
    search = draws(search_deck(SETTINGS, NETLIST, SUPPLY, SEARCH_BLOCKS))
    assert whole[:6] == ["sky130_fd_pr__pfet_01v8", "bias", "dac_coarse", "dac_fine", "inmux", "cmp_core"]
    assert search[:6] == whole[:6]
    assert "ragtrack_ctrl" not in search and search[-1] == whole[-1] == "decap"


def test_draw_order_sees_a_swap(built):
    swapped = [SEARCH_BLOCKS[0], SEARCH_BLOCKS[2], SEARCH_BLOCKS[1], *SEARCH_BLOCKS[3:]]
    assert draws(search_deck(SETTINGS, NETLIST, SUPPLY, swapped))[:6] != draws(deck(SETTINGS, NETLIST))[:6]
