import pytest

from settling import SettlingError, logic_level, lsb, settle, word

RAMP = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 24, 32, 40, 48, 56, 64, 72, 80, 88, 96, 104, 112,
        120, 128, 136, 144, 152, 144, 152, 144, 152, 144, 152]


def test_ramp_settles_when_it_enters_the_band():
    clocks, worst = settle(RAMP, 150)
    assert RAMP[clocks - 1] == 144 and RAMP[clocks - 2] == 136
    assert clocks == 33
    assert worst == pytest.approx(0.75)


def test_late_excursion_counts():
    codes = RAMP[:36] + [160] + RAMP[37:] + [144] * 4
    clocks, worst = settle(codes, 150)
    assert clocks == 38
    assert worst == pytest.approx(0.75)


def test_worst_error_both_orders():
    assert settle([0, 144, 152, 144, 152, 152, 144], 150)[1] == pytest.approx(0.75)
    assert settle([0, 152, 144, 152, 152, 144, 152], 150)[1] == pytest.approx(0.75)
    assert settle([0, 152, 152, 152, 156, 152, 152], 150)[1] == pytest.approx(0.75)


def test_fine_range_uses_fine_lsb():
    assert lsb(15) == 1 and lsb(16) == 8
    clocks, worst = settle([0, 4, 8, 12, 14, 15, 16, 15, 16, 15, 16], 15)
    assert clocks == 5 and worst == pytest.approx(1.0)


def test_settled_from_first_clock():
    assert settle([150, 152, 148, 150, 150], 150) == (1, pytest.approx(0.25))


def test_not_settled_fails():
    with pytest.raises(SettlingError, match="not settled"):
        settle(RAMP[:30], 150)
    with pytest.raises(SettlingError, match="not settled"):
        settle([144, 144, 144, 160], 150)


@pytest.mark.parametrize("codes", [[], [1.5, 2], [0, 300], ["x"]])
def test_garbled_codes_fail(codes):
    with pytest.raises(SettlingError):
        settle(codes, 150)


def test_word_is_lsb_first():
    assert word([0, 0, 0, 1, 0, 0, 1, 1]) == 200
    assert word([1, 0, 0, 0, 0, 0, 0, 0]) == 1
    with pytest.raises(SettlingError):
        word([0, 2])
    with pytest.raises(SettlingError):
        word([])


def test_logic_levels():
    assert logic_level(0.05, 1.8) == 0
    assert logic_level(1.75, 1.8) == 1
    with pytest.raises(SettlingError):
        logic_level(0.9, 1.8)
