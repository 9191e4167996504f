from pathlib import Path

import pytest

import trim
from settling import SettlingError, settle
from track import (CLOCKS, PERIOD, RAMP, RESET, SEARCH_BLOCKS, STEP, SUPPLY, TARGET, Chip, deck, disagreements, load_step,
                   readings)
from trim import deck as search_deck

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = {"header": "header.spice", "netlist": "cells.spice", "vdd": "1.8"}
NETLIST = "cells_without_dummies.spice"

CLIMB = [0, 1, 2, 4, 8, 16, 24, 32, 40, 48, 56, 64, 72, 80, 88, 96, 104, 112, 120, 128, 136, 144]


# READINGS

def test_every_run_ends_five_clocks_past_the_row():
    edges, idle, between, after = readings()
    assert len(after) == 45 == CLOCKS
    assert after[0] > STEP and between[0] > STEP > between[0] - PERIOD
    assert all(later - earlier == pytest.approx(PERIOD) for earlier, later in zip(after, after[1:]))
    assert edges == int(STEP / PERIOD) + 45
    assert len(idle) == 2 and all(RESET + 2 * PERIOD < moment < STEP for moment in idle)


def test_excursion_after_a_hold_of_five_clocks_is_seen():
    bobble = [152, 144] * 3
    codes = [*CLIMB, *bobble[:5], 152, 160, 152, 136, 144, *bobble * 2]
    assert len(codes) <= CLOCKS
    clocks, worst = settle(codes, TARGET)
    assert codes[clocks - 2] == 136 and worst == pytest.approx(0.75)


class Vectors:
    """A session whose saved vectors hold one level a reading, as a stand-in for ngspice."""

    def __init__(self, moments, levels, vdd=1.8):
        self.times = [moment for at in moments for moment in (at - 1e-9, at + 1e-9)]
        self.levels = {name: [volts * vdd for volts in values for _ in range(2)] for name, values in levels.items()}

    def vector(self, name):
        return self.times if name == "time" else self.levels[name]


def gates(counts):
    levels = {f"xchip.c{bit}": [count >> (3 + bit) & 1 for count in counts] for bit in range(5)}
    levels.update({f"xchip.f{bit}": [(count & 7) >> bit & 1 for count in counts] for bit in range(3)})
    return levels


def test_counts_come_from_the_switch_gates():
    counts = [0, 7, 15, 16, 144, 152, 248]
    moments = [1e-6 * (index + 1) for index in range(len(counts))]
    chip = Chip(Vectors(moments, gates(counts)), 1.8)
    assert chip.counts(moments) == counts


def test_codes_come_from_the_pins_least_significant_first():
    codes = [0, 1, 15, 144, 200]
    moments = [1e-6 * (index + 1) for index in range(len(codes))]
    levels = {f"code{bit}": [code >> bit & 1 for code in codes] for bit in range(8)}
    assert Chip(Vectors(moments, levels), 1.8).codes(moments) == codes


def test_a_gate_between_the_rails_fails():
    moments = [1e-6, 2e-6]
    levels = gates([144, 152])
    levels["xchip.c0"] = [0.5, 0.5]
    with pytest.raises(SettlingError):
        Chip(Vectors(moments, levels), 1.8).counts(moments)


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
    bias, coarse = (SEARCH_BLOCKS.index(line) for line in SEARCH_BLOCKS if line.startswith(("Xbias", "Xcoarse")))
    swapped = list(SEARCH_BLOCKS)
    swapped[bias], swapped[coarse] = swapped[coarse], swapped[bias]
    assert draws(search_deck(SETTINGS, NETLIST, SUPPLY, swapped))[:6] != draws(deck(SETTINGS, NETLIST))[:6]


class Recorder:
    """Records the commands of a run and counts 100 iterations a command."""

    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)

    def iterations(self):
        return 100 * len(self.commands)


def test_step_pauses_at_the_ramp_and_the_step_and_runs_to_the_end():
    session = Recorder()
    profile = load_step(session, Chip(session, 1.8), 1.8, 52e-6)
    assert [name for name, _, _ in profile] == ["ramp", "reset and idle clocks", "step"]
    runs = [command for command in session.commands if command.startswith(("tran", "resume"))]
    assert len(runs) == 3 and runs[0].startswith("tran ") and runs[1:] == ["resume", "resume"]
    stops = [command for command in session.commands if command.startswith("stop")]
    assert stops == [f"stop when time > {RAMP}", f"stop when time > {STEP}"]
    assert float(runs[0].split()[2]) == pytest.approx(52.02e-6)
    assert all(iterations > 0 for _, _, iterations in profile)


def test_runs_that_agree_have_no_disagreement():
    run = ([0, 1, 2, 144], [1, 2, 3, 152])
    assert disagreements(run, run) == 0


@pytest.mark.parametrize("other", [([0, 1, 3, 144], [1, 2, 3, 152]), ([0, 1, 2, 144], [1, 2, 3, 144])])
def test_a_code_or_a_count_apart_is_one_disagreement(other):
    run = ([0, 1, 2, 144], [1, 2, 3, 152])
    assert disagreements(run, other) == 1
    assert disagreements(other, run) == 1


def test_runs_of_other_lengths_fail():
    with pytest.raises(SettlingError):
        disagreements(([0, 1], [1, 2]), ([0], [1]))
