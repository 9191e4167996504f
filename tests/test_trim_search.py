import random

import pytest

from trim_search import TrimError, bisect, majority, search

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
