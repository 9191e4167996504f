import pytest

from common_mode import DROPS, shift
from trim import DROP
from trim_search import TrimError


def test_shift_is_the_largest_move_from_the_trim_common_mode():
    offsets = {0.004: 0.185e-3, 0.016: 0.170e-3, DROP: 0.175e-3, 0.25: 0.190e-3}
    assert shift(offsets) == pytest.approx(15e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_a_move_down_counts_as_a_move_up(order):
    moves = [-30e-6, 10e-6][::order]
    offsets = {DROP: 0.1e-3, 0.004: 0.1e-3 + moves[0], 0.25: 0.1e-3 + moves[1]}
    assert shift(offsets) == pytest.approx(30e-6)


def test_reference_is_the_trim_common_mode():
    # Measured from the offset at 0.25 V, the same offsets would read a move of 40 uV.
    offsets = {0.004: 0.0, DROP: 10e-6, 0.25: 40e-6}
    assert shift(offsets) == pytest.approx(30e-6)
    assert shift(offsets, reference=0.25) == pytest.approx(40e-6)


@pytest.mark.parametrize("offsets", [{}, {DROP: 0.1e-3}, {0.004: 0.1e-3, 0.25: 0.2e-3}])
def test_missing_offsets_fail(offsets):
    with pytest.raises(TrimError):
        shift(offsets)


def test_common_modes_span_the_tracking_range():
    assert min(DROPS) < 0.016 and DROP in DROPS and max(DROPS) == pytest.approx(0.25)
