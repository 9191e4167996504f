import pytest

from decision_time import WaveError, check_directions, decision_times, read_waves

VDD = 1.8
HALF = VDD / 2
STEP = 0.5e-9


def waves(edges, dec):
    """Rows of a 1 MHz clock with 2 ns edges rising at each of edges, and DEC given as a function of time."""
    rows, time = [], 0.0
    while time < edges[-1] + 1e-6:
        clock = 0.0
        for edge in edges:
            if edge <= time < edge + 0.5e-6:
                clock = VDD * min(1.0, (time - edge + 1e-9) / 2e-9)
        rows.append((time, clock, dec(time), HALF))
        time += STEP
    return rows


def level(*changes):
    """DEC that starts low and takes each (time, volts) level in turn."""
    def dec(time):
        volts = 0.0
        for start, value in changes:
            if time >= start:
                volts = value
        return volts
    return dec


def test_clean_rise_is_timed_from_the_clock_crossing():
    rows = waves([3e-6], level((3e-6 + 10e-9, VDD)))
    [(delay, sense)] = decision_times(rows)
    assert delay == pytest.approx(10e-9, abs=1e-9)
    assert sense == 1


def test_glitch_is_timed_to_the_last_crossing():
    rows = waves([3e-6], level((3e-6 + 10e-9, VDD), (3e-6 + 12e-9, 0.0), (3e-6 + 20e-9, VDD)))
    [(delay, sense)] = decision_times(rows)
    assert delay == pytest.approx(20e-9, abs=1e-9)
    assert sense == 1


def test_falling_decision_and_edges_before_the_warm_up():
    dec = level((1e-6 + 5e-9, VDD), (3e-6 + 30e-9, 0.0))
    results = decision_times(waves([1e-6, 3e-6], dec))
    assert len(results) == 1
    assert results[0][0] == pytest.approx(30e-9, abs=1e-9)
    assert results[0][1] == -1


def test_unequal_decisions_keep_their_order():
    dec = level((3e-6 + 8e-9, VDD), (4e-6 + 25e-9, 0.0))
    assert [round(delay * 1e9) for delay, _ in decision_times(waves([3e-6, 4e-6], dec))] == [8, 25]
    dec = level((3e-6 + 25e-9, VDD), (4e-6 + 8e-9, 0.0))
    assert [round(delay * 1e9) for delay, _ in decision_times(waves([3e-6, 4e-6], dec))] == [25, 8]


def test_a_dec_that_never_moves_fails():
    with pytest.raises(WaveError):
        decision_times(waves([3e-6], level()))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveError):
        read_waves(tmp_path / "absent.txt")
    path = tmp_path / "decision_waves.txt"
    path.write_text(" time v(clk) v(dec) v(mid)\n" + "0 0 0 0.9\n" * 3 + "1e-9 0 x 0.9\n")
    with pytest.raises(WaveError):
        read_waves(path)
    path.write_text(" time v(dec) v(clk) v(mid)\n" + "".join(f"{index}e-9 0 0 0.9\n" for index in range(20)))
    with pytest.raises(WaveError):
        read_waves(path)


def test_written_file_is_read(tmp_path):
    rows = waves([3e-6], level((3e-6 + 10e-9, VDD)))
    path = tmp_path / "decision_waves.txt"
    path.write_text(" time v(clk) v(dec) v(mid)\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    [(delay, _)] = decision_times(read_waves(path))
    assert delay == pytest.approx(10e-9, abs=1e-9)


def test_a_decision_that_settles_the_wrong_way_fails():
    right = level((3e-6 + 8e-9, VDD), (4e-6 + 25e-9, 0.0))
    assert len(check_directions(decision_times(waves([3e-6, 4e-6], right)))) == 2
    wrong = level((1e-6, VDD), (3e-6 + 8e-9, 0.0), (4e-6 + 25e-9, VDD))
    with pytest.raises(WaveError):
        check_directions(decision_times(waves([3e-6, 4e-6], wrong)))
