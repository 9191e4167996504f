import random

import pytest

from trim_search import Approximation, CodeSearch, Flip, TrimError, bisect, flip, majority, search

STEP = 0.35e-3


def comparator(offset, noise=0.0, seed=1):
    """Offset-binary trim: code k gives offset + (k - 31.5) x STEP in normal mode, half a step less in test mode."""
    draw = random.Random(seed)

    def decide(code, votes):
        level = offset + (code - 31.5) * STEP - STEP / 2
        return [int(level + draw.gauss(0, noise) > 0) for _ in range(votes)]

    return decide


def offset_between(code, below, above):
    """An offset that leaves code at below and code + 1 at above, in normal mode."""
    assert above - below == pytest.approx(STEP)
    return below - (code - 31.5) * STEP


@pytest.mark.parametrize("below, above, nearest", [(-0.08e-3, 0.27e-3, 20), (-0.27e-3, 0.08e-3, 21)])
def test_returns_nearest_code_both_ways(below, above, nearest):
    assert search(comparator(offset_between(20, below, above)), votes=1) == nearest


@pytest.mark.parametrize("code", [1, 17, 31, 32, 46, 62])
def test_known_codes(code):
    assert search(comparator(offset_between(code, -0.1e-3, 0.25e-3)), votes=1) == code


def test_majority_holds_against_noise():
    offset = offset_between(20, -0.08e-3, 0.27e-3)
    single = [search(comparator(offset, 0.12e-3, seed), votes=1) for seed in range(200)]
    voted = [search(comparator(offset, 0.12e-3, seed), votes=63) for seed in range(200)]
    assert single.count(20) < 190
    assert voted.count(20) >= 198


@pytest.mark.parametrize("offset", [-30e-3, 30e-3])
def test_no_flip_stops(offset):
    with pytest.raises(TrimError, match="never flips"):
        search(comparator(offset), votes=1)


@pytest.mark.parametrize("decisions", [[], [1, 0], [0, 2, 1], ["1"]])
def test_garbled_decisions_fail(decisions):
    with pytest.raises(TrimError):
        majority(decisions)


def test_majority_counts():
    assert majority([1, 1, 0]) == 1
    assert majority([0, 1, 0]) == 0


def test_bisect_finds_flip():
    flip = 1.234e-3
    found = bisect(lambda volts: int(volts > flip), -10e-3, 10e-3, 1e-6)
    assert found == pytest.approx(flip, abs=1e-6)


def test_bisect_negative_flip():
    flip = -2.5e-3
    assert bisect(lambda volts: int(volts > flip), -10e-3, 10e-3, 1e-6) == pytest.approx(flip, abs=1e-6)


@pytest.mark.parametrize("low, high", [(5e-3, 10e-3), (-10e-3, -5e-3)])
def test_bisect_without_flip_fails(low, high):
    with pytest.raises(TrimError, match="does not flip"):
        bisect(lambda volts: int(volts > 0), low, high, 1e-6)


def test_bisect_inverted_decision_fails():
    with pytest.raises(TrimError):
        bisect(lambda volts: int(volts < 0), -10e-3, 10e-3, 1e-6)


def test_bisect_bad_window_fails():
    with pytest.raises(TrimError):
        bisect(lambda volts: int(volts > 0), 10e-3, -10e-3, 1e-6)


# FLIP FROM A LIST OF DECISIONS

def staircase(flip, low, high, step):
    count = round((high - low) / step)
    return [(low + index * step, int(low + index * step > flip)) for index in range(count + 1)]


def test_flip_reads_a_staircase():
    records = staircase(0.2e-3, -0.5e-3, 0.5e-3, 5e-6)
    assert flip(records, 5e-6) == pytest.approx(0.2e-3, abs=2.5e-6)


def test_flip_keeps_the_sign():
    assert flip(staircase(-0.2e-3, -0.5e-3, 0.5e-3, 5e-6), 5e-6) == pytest.approx(-0.2e-3, abs=2.5e-6)


def test_flip_in_any_order():
    records = staircase(0.123e-3, -0.5e-3, 0.5e-3, 5e-6)
    ahead = flip(records)
    assert flip(list(reversed(records))) == ahead
    shuffled = records[:]
    random.Random(3).shuffle(shuffled)
    assert flip(shuffled) == ahead


@pytest.mark.parametrize("records", [[(0.0, 0), (1e-3, 0)], [(0.0, 1), (1e-3, 1)]])
def test_flip_without_a_flip_fails(records):
    with pytest.raises(TrimError, match="does not flip"):
        flip(records)


@pytest.mark.parametrize("records", [
    [(0.0, 0), (1e-3, 1), (2e-3, 0), (3e-3, 1)],
    [(0.0, 1), (1e-3, 0)],
])
def test_flip_with_two_flips_or_a_swapped_edge_fails(records):
    with pytest.raises(TrimError, match="not monotonic"):
        flip(records)


@pytest.mark.parametrize("records", [[], [(0.0, "1"), (1e-3, 1)], [(0.0, 0), (1e-3, 2)], [(0.0, 0), (1e-3, None)],
                                     [(float("nan"), 0), (1e-3, 1)], [("0", 0), (1e-3, 1)]])
def test_flip_with_garbled_records_fails(records):
    with pytest.raises(TrimError):
        flip(records)


def test_flip_coarser_than_the_resolution_fails():
    with pytest.raises(TrimError, match="known to"):
        flip([(0.0, 0), (20e-6, 1)], 5e-6)


# SUCCESSIVE APPROXIMATION

def run(steps, flip_at, inverted=False):
    while (volts := steps.trial()) is not None:
        steps.record(int((volts > flip_at) != inverted))
    return steps


@pytest.mark.parametrize("flip_at", [0.1e-3, 0.2e-3, -0.1e-3, -0.2e-3, 0.3e-3])
def test_approximation_finds_the_flip(flip_at):
    steps = run(Approximation(-0.32e-3, 0.32e-3, 5e-6), flip_at)
    assert steps.bracketed()
    assert steps.result() == pytest.approx(flip_at, abs=2.5e-6)


def test_approximation_counts_its_steps():
    assert Approximation(-0.32e-3, 0.32e-3, 5e-6).steps == 7
    assert Approximation(-0.64e-3, 0.64e-3, 5e-6).steps == 8
    assert Approximation(-40e-6, 40e-6, 5e-6).steps == 4
    assert Approximation(0.0, 1e-3, 1e-3).steps == 1


@pytest.mark.parametrize("flip_at", [0.5e-3, -0.5e-3])
def test_approximation_outside_the_window_is_not_bracketed(flip_at):
    steps = run(Approximation(-0.32e-3, 0.32e-3, 5e-6), flip_at)
    assert not steps.bracketed()
    with pytest.raises(TrimError):
        steps.result()


def test_approximation_with_a_swapped_edge_is_not_bracketed():
    assert not run(Approximation(-0.32e-3, 0.32e-3, 5e-6), 0.1e-3, inverted=True).bracketed()


def test_approximation_refuses_extra_and_garbled_decisions():
    steps = run(Approximation(-0.32e-3, 0.32e-3, 5e-6), 0.1e-3)
    with pytest.raises(TrimError, match="already ended"):
        steps.record(1)
    with pytest.raises(TrimError):
        Approximation(-0.32e-3, 0.32e-3, 5e-6).record(2)
    with pytest.raises(TrimError):
        Approximation(0.32e-3, -0.32e-3, 5e-6)
    with pytest.raises(TrimError, match="to go"):
        Approximation(-0.32e-3, 0.32e-3, 5e-6).result()


# APPROXIMATION IN A WIDENING WINDOW

def test_flip_inside_the_first_window_takes_its_steps_only():
    steps = run(Flip(0.1e-3, 0.32e-3, 5e-6, 40e-3), 0.15e-3)
    assert steps.decisions == 7
    assert steps.result() == pytest.approx(0.15e-3, abs=2.5e-6)


@pytest.mark.parametrize("flip_at", [1.0e-3, -1.0e-3, 3.0e-3])
def test_flip_outside_is_found_in_a_wider_window(flip_at):
    steps = run(Flip(0.0, 0.32e-3, 5e-6, 40e-3), flip_at)
    assert steps.window > 0.32e-3
    assert steps.result() == pytest.approx(flip_at, abs=2.5e-6)


def test_flip_beyond_the_widest_window_fails():
    with pytest.raises(TrimError, match="does not flip within"):
        run(Flip(0.0, 0.32e-3, 5e-6, 5e-3), 30e-3)


def test_flip_with_a_swapped_edge_fails():
    with pytest.raises(TrimError, match="does not flip within"):
        run(Flip(0.0, 0.32e-3, 5e-6, 5e-3), 0.1e-3, inverted=True)


# SEARCH ONE TRIAL AT A TIME

def test_code_search_plans_its_decisions():
    steps = CodeSearch(votes=3)
    assert steps.remaining() == 18
    steps.record([0, 0, 1])
    assert steps.remaining() == 15


def test_code_search_checks_code_0():
    steps = CodeSearch(votes=1)
    for _ in range(6):
        steps.record([1])
    assert steps.trial() == 0 and steps.remaining() == 1
    steps.record([0])
    assert steps.code == 0 and steps.trial() is None


def test_code_search_refuses_extra_and_short_decisions():
    steps = CodeSearch(votes=3)
    with pytest.raises(TrimError, match="needs 3 decisions"):
        steps.record([1])
    steps = CodeSearch(votes=1)
    for _ in range(6):
        steps.record([1])
    steps.record([0])
    with pytest.raises(TrimError, match="already ended"):
        steps.record([0])
