import pytest

from settling import SettlingError, bad_steps, count, legal_step, logic_level, lsb, settle, word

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


# STEP CHECK ON THE COUNT

def upper(counts):
    """CODE as the register makes it, the upper of the last two counts, with the first count standing alone."""
    return [counts[0], *(max(before, after) for before, after in zip(counts, counts[1:]))]


def steps(counts):
    return bad_steps(counts, upper(counts))


def test_ramp_has_no_bad_steps():
    assert steps(RAMP) == 0
    assert steps(list(reversed(RAMP))) == 0


def test_handover_is_one_lsb_both_ways():
    assert steps([14, 15, 16, 24, 16, 15, 14]) == 0
    assert steps([15, 16, 15, 16]) == 0


@pytest.mark.parametrize("counts, bad", [
    ([3, 4, 6, 7], 1),                   # fine skip up
    ([7, 5, 4], 1),                      # fine skip down
    ([96, 104, 120, 128], 1),            # coarse skip up, the ss_cold fault
    ([128, 112, 104], 1),                # coarse skip down
    ([14, 16, 24], 1),                   # handover skip up
    ([24, 16, 14], 1),                   # handover skip down
    ([15, 24], 1),
    ([24, 15], 1),
    ([16, 8], 1),
    ([8, 16], 1),
    ([16, 17], 1),                       # a fine step in the coarse range
    ([0, 0, 13, 0, 0], 2),               # idle glitch, out and back
    ([0, 1, 3, 2, 16, 24, 40, 32, 31], 4),
])
def test_skips_are_counted(counts, bad):
    assert steps(counts) == bad


def test_a_wrong_count_hidden_in_the_bobble_is_counted():
    # The count should go from 152 to 144 but goes to 160. CODE reads 144, 152, 160, 160 and moves by one LSB
    # at most, while the count jumps back from 160 to 144.
    counts = [144, 152, 160, 144]
    codes = upper(counts)
    assert codes == [144, 152, 160, 160]
    assert all(legal_step(before, after) for before, after in zip(codes, codes[1:]))
    assert bad_steps(counts, codes) == 1


def test_fine_bits_above_the_handover_are_counted():
    assert bad_steps([144, 152, 152], [144, 152, 152]) == 0
    assert bad_steps([144, 152, 153], [144, 152, 153]) == 1


@pytest.mark.parametrize("codes", [
    [144, 144, 144, 144],                # CODE the lower of the bobble
    [144, 144, 152, 152],                # CODE one clock late
    [144, 152, 152, 160],
])
def test_code_that_is_not_the_upper_count_is_counted(codes):
    assert bad_steps([144, 152, 144, 152], codes) >= 1


def test_each_bad_clock_counts_once():
    assert bad_steps([0, 16], [0, 16]) == 1


@pytest.mark.parametrize("counts, codes", [([], []), ([5], [5]), ([1.0, 2], [1, 2]), ([0, 256], [0, 0]), ([-1, 0], [0, 0]),
                                           (["8", "16"], [8, 8]), ([8, 16], [8]), ([8, 16], [8, 8.5])])
def test_garbled_steps_fail(counts, codes):
    with pytest.raises(SettlingError):
        bad_steps(counts, codes)


def test_count_from_the_switch_gates():
    assert count([0, 1, 0, 0, 1], [0, 0, 0]) == 144
    assert count([1, 0, 0, 0, 0], [1, 1, 1]) == 15
    with pytest.raises(SettlingError):
        count([0, 1], [2, 0, 0])
