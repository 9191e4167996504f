import math

import pytest

import track
from linearity_plot import PlotError, table
from model_parts import (BIT_CODES, NAMES, ModelError, bands, bit_currents, code_difference, code_errors, codes_at,
                         decision_time, flip_in_test_mode, lsb_position, model_current, model_parameters, ramp,
                         readings, run_model, worst_error, write_parameters, write_profile)
from settling import SettlingError
from trim import EDGE, FIRST_EDGE, PERIOD

IDEAL = {"vdd": 1.8, "source_ohms": 0.2, **{f"coarse{bit}": 8e-6 * 2 ** bit for bit in range(5)},
         **{f"fine{bit}": 1e-6 * 2 ** bit for bit in range(3)}, "coarse_half": 4e-6, "fine_half": 0.5e-6, "offset": 0.0,
         "test_offset": 0.0, "decision_ns": 16.0}
CLIMB = [*range(16), *range(16, 145, 8)]
STEP = [(0.0, 0.0), (track.STEP, 0.0), (track.STEP + track.STEP_RISE, track.LOAD)]


# CODE COMPARISON

def settled(codes, hold=8):
    return [*codes, *[codes[-1]] * hold]


def test_lsb_position_counts_each_range():
    assert [lsb_position(code) for code in (0, 15, 16, 24, 152, 248)] == [0, 15, 16, 17, 33, 45]


@pytest.mark.parametrize("code", [-1, 256, 7.5, None, True])
def test_lsb_position_refuses_a_garbled_code(code):
    with pytest.raises(SettlingError):
        lsb_position(code)


def test_equal_runs_differ_by_nothing():
    assert code_difference(settled(CLIMB), settled(CLIMB)) == 0


def test_model_two_clocks_late_reads_two_lsb():
    transistors = [*CLIMB, *[144, 152] * 6]
    model = [0, 0, *transistors[:-2]]
    assert code_difference(model, transistors) == 2.0
    assert code_difference(transistors, model) == 2.0


def test_model_settled_long_before_the_transistors_is_seen():
    # A model that jumps to the band at once, while the transistors climb, would read 0 once both are settled.
    transistors = settled([0, *range(16, 145, 8)])
    model = [144] * len(transistors)
    assert code_difference(model, transistors) == lsb_position(144) - lsb_position(0)


def test_one_coarse_step_apart_is_one_lsb():
    assert code_difference(settled(CLIMB), settled([*CLIMB[:-1], 152])) == 1.0


def test_fine_range_difference_is_in_fine_lsb():
    assert code_difference([0, 4, 8, 12], [0, 4, 8, 10]) == 2.0


def test_across_the_handover():
    assert code_difference([15], [16]) == 1.0
    assert code_difference([15], [24]) == 2.0


@pytest.mark.parametrize("late", [False, True])
def test_largest_difference_wins_in_either_order(late):
    climb = list(range(12))
    model = [*climb, 12, 11, 12, 12, 12, 12, 12]
    if late:
        model = [*climb, 12, 12, 12, 12, 10, 12, 12]
    transistors = [*climb, 12, 13, 12, 12, 13, 12, 12]
    assert code_difference(model, transistors) == (3.0 if late else 2.0)


@pytest.mark.parametrize("model, transistors", [([], []), ([0, 1], [0]), ([0], [0, 1])])
def test_runs_of_other_lengths_fail(model, transistors):
    with pytest.raises(SettlingError):
        code_difference(model, transistors)


# BLOCK RESULTS

def currents(leakage=0.0):
    found = {0: leakage, **{code: code * 1e-6 * (1 + 0.001 * code) + leakage for code in BIT_CODES.values()}}
    return {**found, "coarse_half": 4.02e-6 + leakage, "fine_half": 0.49e-6 + leakage}


def test_each_bit_takes_its_own_code():
    found = bit_currents(currents())
    assert found["fine0"] == pytest.approx(1.001e-6) and found["fine2"] == pytest.approx(4.016e-6)
    assert found["coarse0"] == pytest.approx(8.064e-6) and found["coarse4"] == pytest.approx(144.384e-6)
    assert found["coarse_half"] == pytest.approx(4.02e-6) and found["fine_half"] == pytest.approx(0.49e-6)
    assert model_current(found, 152) == pytest.approx(found["coarse4"] + found["coarse1"] + found["coarse0"] + 4.02e-6)
    assert model_current(found, 13) == pytest.approx(found["coarse0"] + found["fine2"] + found["fine0"] + 0.49e-6)
    assert model_current(found, 16) == pytest.approx(found["coarse1"] + 4.02e-6)
    assert model_current(found, 15) == pytest.approx(found["coarse0"] + found["fine2"] + found["fine1"] + found["fine0"] + 0.49e-6)


def test_leakage_at_code_0_is_taken_off_every_bit():
    found = bit_currents(currents(0.02e-6))
    assert found["fine0"] == pytest.approx(1.001e-6) and found["coarse4"] == pytest.approx(144.384e-6)
    assert found["fine_half"] == pytest.approx(0.49e-6)
    assert bit_currents(currents(-0.02e-6))["fine0"] == pytest.approx(1.001e-6)


def test_missing_code_fails():
    partial = currents()
    del partial[32]
    with pytest.raises(ModelError):
        bit_currents(partial)


@pytest.mark.parametrize("pin", ["coarse_half", "fine_half"])
def test_missing_half_unit_fails(pin):
    partial = currents()
    del partial[pin]
    with pytest.raises(ModelError):
        bit_currents(partial)


def test_missing_code_0_fails():
    partial = currents()
    del partial[0]
    with pytest.raises(ModelError):
        bit_currents(partial)


@pytest.mark.parametrize("code, bad", [(8, -8e-6), (8, 0.0), (8, math.nan), (8, "8e-6"), (0, 2e-6), (0, math.inf),
                                       ("fine_half", -0.5e-6), ("coarse_half", None)])
def test_garbled_current_fails(code, bad):
    with pytest.raises(ModelError):
        bit_currents({**currents(), code: bad})


def test_test_mode_flip_is_half_a_step_above_the_offset():
    assert flip_in_test_mode(0.1e-3, -0.25e-3) == pytest.approx(0.275e-3)
    assert flip_in_test_mode(-0.1e-3, -0.45e-3) == pytest.approx(0.075e-3)


def test_offset_rising_with_the_code_fails():
    with pytest.raises(ModelError):
        flip_in_test_mode(-0.25e-3, 0.1e-3)


def dec_wave(rise_ns, fall_ns, vdd=1.8):
    """DEC low, rising in clock 1 and falling in clock 2 of a transient, with 1 ns edges."""
    rise = FIRST_EDGE + PERIOD + EDGE / 2 + rise_ns * 1e-9
    fall = FIRST_EDGE + 2 * PERIOD + EDGE / 2 + fall_ns * 1e-9
    times = [0.0, rise - 0.5e-9, rise + 0.5e-9, fall - 0.5e-9, fall + 0.5e-9, FIRST_EDGE + 3 * PERIOD]
    return times, [0.0, 0.0, vdd, vdd, 0.0, 0.0]


@pytest.mark.parametrize("rise, fall", [(12.0, 20.0), (20.0, 12.0)])
def test_decision_time_is_the_slower_edge(rise, fall):
    times, dec = dec_wave(rise, fall)
    starts = [FIRST_EDGE + PERIOD, FIRST_EDGE + 2 * PERIOD]
    assert decision_time(times, dec, starts, 1.8) == pytest.approx(20.0, abs=1e-6)


def test_decision_time_waits_out_a_glitch():
    times, dec = dec_wave(12.0, 20.0)
    rise = (times[1] + times[2]) / 2
    back, again = rise + 3e-9, rise + 10e-9
    times = [*times[:3], back - 0.5e-9, back + 0.5e-9, again - 0.5e-9, again + 0.5e-9, *times[3:]]
    dec = [*dec[:3], 1.8, 0.0, 0.0, 1.8, *dec[3:]]
    starts = [FIRST_EDGE + PERIOD, FIRST_EDGE + 2 * PERIOD]
    assert decision_time(times, dec, starts, 1.8) == pytest.approx(22.0, abs=1e-6)


def test_decision_time_needs_the_right_edges():
    times, dec = dec_wave(12.0, 20.0)
    inverted = [1.8 - volts for volts in dec]
    with pytest.raises(ModelError):
        decision_time(times, inverted, [FIRST_EDGE + PERIOD, FIRST_EDGE + 2 * PERIOD], 1.8)


def test_parameter_file_holds_every_name(tmp_path):
    values = model_parameters(1.8, currents(), 0.1e-3, 0.275e-3, 14.0)
    write_parameters(tmp_path / "parameters.txt", values)
    lines = (tmp_path / "parameters.txt").read_text().split("\n")
    assert [line.split()[0] for line in lines if line] == list(NAMES)
    with pytest.raises(ModelError):
        write_parameters(tmp_path / "parameters.txt", {name: values[name] for name in NAMES[:-1]})


# MODEL TESTBENCH

def run(folder, parameters, profile, clocks):
    return run_model(folder, parameters, profile, clocks, track.RAMP + track.FIRST_EDGE, track.RESET)


def model_codes(tmp_path, values=IDEAL, profile=STEP):
    write_parameters(tmp_path / "parameters.txt", values)
    write_profile(tmp_path / "profile.txt", profile)
    edges, idle, _, after = track.readings()
    found = run(tmp_path, tmp_path / "parameters.txt", tmp_path / "profile.txt", edges)
    return codes_at(found, idle), codes_at(found, after), found, after


def test_ideal_step_climbs_each_range_and_bobbles(tmp_path):
    idle, codes, found, after = model_codes(tmp_path)
    assert set(idle) == {0}
    start = codes.index(1) - 1
    assert codes[start:start + len(CLIMB)] == CLIMB
    assert set(codes[start + len(CLIMB):]) == {152}
    log = (tmp_path / "model.log").read_text().split("\n")
    douts = [int(line.split()[6]) for line in log if line.startswith("reading")][-10:]
    assert douts in ([0, 1] * 5, [1, 0] * 5)


# Count n sinks half an LSB of its range above n, so CODE, the upper of the bobble, is the count nearest the load.
@pytest.mark.parametrize("load, code", [(0.0032, 3), (0.0153, 15), (0.0159, 16), (0.018, 16), (0.022, 24),
                                        (0.0875, 88), (0.1275, 128), (0.1905, 192)])
def test_code_is_the_upper_of_the_bobble(tmp_path, load, code):
    _, codes, _, _ = model_codes(tmp_path, profile=[(0.0, 0.0), (track.STEP, 0.0), (track.STEP + track.STEP_RISE, load)])
    assert set(codes[-6:]) == {code}


def test_offset_moves_the_balance(tmp_path):
    # 46 mV at the comparator is 46 uA of sense current, so the DACs balance 104 uA, between count 96 (100 uA)
    # and count 104 (108 uA).
    _, codes, _, _ = model_codes(tmp_path, {**IDEAL, "offset": 0.046})
    assert codes[-1] == 104


def test_weak_top_bit_moves_the_balance(tmp_path):
    # With the top bit at half its weight, count 152 sinks 92 uA, and the loop bobbles between 208 (148 uA) and
    # 216 (156 uA).
    _, codes, _, _ = model_codes(tmp_path, {**IDEAL, "coarse4": 64e-6})
    assert codes[-1] == 216


def test_load_at_the_decision(tmp_path):
    _, _, found, after = model_codes(tmp_path)
    loads = [found[round(moment * 1e9, 1)][1] for moment in after]
    assert loads[0] == 0.0 and loads[1] == pytest.approx(track.LOAD) and loads[-1] == pytest.approx(track.LOAD)


def run_files(tmp_path, parameters, profile):
    (tmp_path / "parameters.txt").write_text(parameters)
    (tmp_path / "profile.txt").write_text(profile)
    return run(tmp_path, tmp_path / "parameters.txt", tmp_path / "profile.txt", 20)


GOOD_PARAMETERS = "".join(f"{name} {value}\n" for name, value in IDEAL.items())


@pytest.mark.parametrize("parameters, profile", [
    (GOOD_PARAMETERS, "0 0\n1e-6 abc\n"),
    (GOOD_PARAMETERS, "0 0\n2e-6 0.1\n1e-6 0.1\n"),
    (GOOD_PARAMETERS, ""),
    ("vdd 1.8\ncoarse9 8e-6\n", "0 0\n"),
    ("vdd one\n", "0 0\n"),
])
def test_garbled_input_fails(tmp_path, parameters, profile):
    with pytest.raises(ModelError):
        run_files(tmp_path, parameters, profile)


def test_missing_input_fails(tmp_path):
    write_parameters(tmp_path / "parameters.txt", IDEAL)
    with pytest.raises(ModelError):
        run(tmp_path, tmp_path / "parameters.txt", tmp_path / "nothing.txt", 20)
    with pytest.raises(ModelError):
        run(tmp_path, tmp_path / "nothing.txt", tmp_path / "parameters.txt", 20)


def test_short_or_garbled_output_fails():
    line = "reading 0 11500.0 0 0 0 0 0.000000e+00"
    assert readings(f"{line}\ndone 1\n", 1) == {11500.0: (0, 0.0)}
    with pytest.raises(ModelError):
        readings(f"{line}\n", 1)
    with pytest.raises(ModelError):
        readings(f"{line}\ndone 2\n", 2)
    with pytest.raises(ModelError):
        readings("reading 0 11500.0 zero 0 0 0 0.0\ndone 1\n", 1)


def test_unknown_code_is_refused():
    found = readings("reading 0 11500.0 x x x x 0.000000e+00\ndone 1\n", 1)
    with pytest.raises(ModelError):
        codes_at(found, [11.5e-6])


# LINEARITY

def test_errors_in_lsb_of_the_code_range():
    found = {20000.0: (144, 0.150), 21000.0: (15, 0.0155), 22000.0: (16, 0.0158), 23000.0: (144, 0.1440), 10000.0: (None, 0.0)}
    rows = code_errors(found, 15e-6)
    assert [row[1] for row in rows] == [144, 15, 16, 144]
    assert [row[2] for row in rows] == pytest.approx([-0.75, -0.5, 0.025, 0.0])
    assert [row[3] for row in rows] == ["up", "down", "up", "up"]


def test_unknown_code_on_the_ramp_fails():
    with pytest.raises(ModelError):
        code_errors({20000.0: (None, 0.1)}, 15e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_bands_pick_the_extremes_in_either_order(order):
    rows = [(0.0, 3, -0.3, "up"), (0.0, 5, -1.2, "up"), (0.0, 40, -0.9, "up"), (0.0, 48, 0.1, "up")][::order]
    found = bands(rows)
    assert found["fine"] == (-1.2, -0.3) and found["coarse"] == (-0.9, 0.1) and found["all"] == (-1.2, 0.1)


def ramp_readings(code_of):
    """Readings of a ramp from 0 to 248 uA in steps of 0.05 uA, with CODE from code_of(sense current in uA)."""
    found = {}
    for index in range(4961):
        sense = index * 0.05
        found[20000.0 + 1000.0 * index] = (code_of(sense), sense * 1e-3)
    return found


def centred(sense):
    return round(sense) if sense < 15.5 else 16 + 8 * round((sense - 16) / 8)


def half_lsb_low(sense):
    return math.floor(sense) if sense < 16 else 16 + 8 * math.floor((sense - 16) / 8)


def test_centred_band_reads_half_an_lsb_in_both_ranges():
    found = bands(code_errors(ramp_readings(centred), 15e-6))
    assert found["fine"] == pytest.approx((-0.5, 0.5)) and found["coarse"] == pytest.approx((-0.5, 0.5))
    assert worst_error(found) == pytest.approx(0.5)


def test_band_half_an_lsb_low_reads_one_lsb():
    found = bands(code_errors(ramp_readings(half_lsb_low), 15e-6))
    assert found["fine"] == pytest.approx((-0.95, 0.0)) and found["coarse"] == pytest.approx((-0.99375, 0.0))
    assert worst_error(found) == pytest.approx(0.99375)


def test_handover_reads_in_the_range_of_the_code():
    rows = code_errors({20000.0: (16, 0.0156), 21000.0: (15, 0.0152), 22000.0: (16, 0.0199)}, 15e-6)
    assert [row[2] for row in rows] == pytest.approx([0.05, -0.2, -0.4875])


def test_worst_error_takes_either_sign():
    assert worst_error({"all": (-0.7, 0.3)}) == 0.7 and worst_error({"all": (-0.2, 0.6)}) == 0.6


def model_ramp(tmp_path, **changes):
    # 0.1 uA a clock, so a reading can sit up to 0.1 LSB past the band in the fine range.
    write_parameters(tmp_path / "parameters.txt", {**IDEAL, **changes})
    return bands(track.model_linearity(tmp_path, tmp_path / "parameters.txt", 2480))


def test_model_ramp_is_centred(tmp_path):
    found = model_ramp(tmp_path)
    assert -0.6 < found["all"][0] < -0.45 and 0.45 < found["all"][1] < 0.6


def test_offset_moves_the_model_ramp_down(tmp_path):
    # 0.2 mV is 0.2 LSB in the fine range and 0.025 LSB in the coarse range.
    found = model_ramp(tmp_path, offset=0.2e-3)
    assert -0.8 < found["fine"][0] < -0.65 and 0.25 < found["fine"][1] < 0.4
    assert -0.6 < found["coarse"][0] < -0.5


def test_model_ramp_without_half_units_reads_one_lsb(tmp_path):
    found = model_ramp(tmp_path, coarse_half=0.0, fine_half=0.0)
    assert found["all"][0] > -0.15 and 0.95 < worst_error(found) < 1.1


def test_ramp_reaches_full_scale_and_returns():
    points = ramp(track.STEP, 100)
    assert points[1] == (track.STEP, 0.0) and points[2][1] == 0.248 and points[-1][1] == 0.0
    assert points[2][0] - points[1][0] == pytest.approx(points[3][0] - points[2][0])


def test_plot_reads_its_table(tmp_path):
    path = tmp_path / "linearity_tt.csv"
    path.write_text("load_ma,code,error_lsb,direction\n150.00000,144,-0.7500,up\n")
    assert table(path) == ([150.0], [144], [-0.75])
    path.write_text("load_ma,code,error_lsb,direction\n150.00000,x,-0.7500,up\n")
    with pytest.raises(PlotError):
        table(path)
    with pytest.raises(PlotError):
        table(tmp_path / "linearity_ss_cold.csv")
