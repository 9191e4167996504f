import re

import pytest

import decision_time
from decision_time import WaveError, check_directions, decision_times, read_waves

VDD = 1.8
HALF = VDD / 2
STEP = 0.5e-9
NS = 1e-9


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


def write(path, rows):
    path.write_text(" time v(clk) v(dec) v(mid)\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    decision_time.main()
    return capsys.readouterr().out


def figures(text, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)]


# TIMING

def test_clean_rise_is_timed_from_the_clock_crossing():
    rows = waves([3e-6], level((3e-6 + 10 * NS, VDD)))
    [decision] = decision_times(rows)
    assert decision.delay == pytest.approx(10 * NS, abs=1 * NS)
    assert decision.sense == 1
    assert decision.crossings == 1


def test_glitch_is_timed_to_the_last_crossing():
    rows = waves([3e-6], level((3e-6 + 10 * NS, VDD), (3e-6 + 12 * NS, 0.0), (3e-6 + 20 * NS, VDD)))
    [decision] = decision_times(rows)
    assert decision.delay == pytest.approx(20 * NS, abs=1 * NS)
    assert decision.sense == 1


def test_falling_decision_and_edges_before_the_warm_up():
    dec = level((1e-6 + 5 * NS, VDD), (3e-6 + 30 * NS, 0.0))
    results = decision_times(waves([1e-6, 3e-6], dec))
    assert len(results) == 1
    assert results[0].delay == pytest.approx(30 * NS, abs=1 * NS)
    assert results[0].sense == -1


def test_unequal_decisions_keep_their_order():
    dec = level((3e-6 + 8 * NS, VDD), (4e-6 + 25 * NS, 0.0))
    assert [round(result.delay / NS) for result in decision_times(waves([3e-6, 4e-6], dec))] == [8, 25]
    dec = level((3e-6 + 25 * NS, VDD), (4e-6 + 8 * NS, 0.0))
    assert [round(result.delay / NS) for result in decision_times(waves([3e-6, 4e-6], dec))] == [25, 8]


# CROSSINGS

def test_three_crossings_of_a_rising_decision():
    dec = level((3e-6 + 17 * NS, VDD), (3e-6 + 20 * NS, 0.0), (3e-6 + 27.5 * NS, VDD))
    [decision] = decision_times(waves([3e-6], dec))
    assert decision.crossings == 3
    assert decision.sense == 1
    assert decision.delay == pytest.approx(27.5 * NS, abs=1 * NS)


def test_three_crossings_of_a_falling_decision():
    dec = level((1e-6, VDD), (3e-6 + 10 * NS, 0.0), (3e-6 + 14 * NS, VDD), (3e-6 + 22 * NS, 0.0))
    [decision] = decision_times(waves([3e-6], dec))
    assert decision.crossings == 3
    assert decision.sense == -1


def test_five_crossings_are_not_read_as_three():
    dec = level((3e-6 + 5 * NS, VDD), (3e-6 + 7 * NS, 0.0), (3e-6 + 9 * NS, VDD), (3e-6 + 11 * NS, 0.0), (3e-6 + 13 * NS, VDD))
    [decision] = decision_times(waves([3e-6], dec))
    assert decision.crossings == 5


def test_only_the_high_half_of_the_clock_is_counted():
    # DEC pulses in the low half of the clock before the edge and again after the falling edge, and neither counts.
    dec = level((2.7e-6, VDD), (2.8e-6, 0.0), (3e-6 + 10 * NS, VDD), (3.7e-6, 0.0), (3.8e-6, VDD))
    [decision] = decision_times(waves([3e-6], dec))
    assert decision.crossings == 1
    assert decision.delay == pytest.approx(10 * NS, abs=1 * NS)


def test_crossings_follow_their_own_decision():
    three_first = level((3e-6 + 10 * NS, VDD), (3e-6 + 12 * NS, 0.0), (3e-6 + 20 * NS, VDD), (4e-6 + 8 * NS, 0.0))
    assert [result.crossings for result in decision_times(waves([3e-6, 4e-6], three_first))] == [3, 1]
    three_last = level((3e-6 + 8 * NS, VDD), (4e-6 + 10 * NS, 0.0), (4e-6 + 12 * NS, VDD), (4e-6 + 20 * NS, 0.0))
    assert [result.crossings for result in decision_times(waves([3e-6, 4e-6], three_last))] == [1, 3]


@pytest.mark.parametrize("dec, expected", [
    (level((3e-6 + 10 * NS, VDD), (3e-6 + 12 * NS, 0.0), (3e-6 + 20 * NS, VDD), (4e-6 + 8 * NS, 0.0)), [3, 1]),
    (level((3e-6 + 8 * NS, VDD), (4e-6 + 10 * NS, 0.0), (4e-6 + 12 * NS, VDD), (4e-6 + 20 * NS, 0.0)), [1, 3]),
    (level((3e-6 + 8 * NS, VDD), (4e-6 + 9 * NS, 0.0)), [1, 1]),
])
def test_every_decision_is_printed_so_the_worst_is_judged(tmp_path, monkeypatch, capsys, dec, expected):
    write(tmp_path / decision_time.WAVES, waves([3e-6, 4e-6], dec))
    printed = run_main(tmp_path, monkeypatch, capsys)
    assert figures(printed, "crossings") == expected
    assert max(figures(printed, "crossings")) == max(expected)
    assert len(figures(printed, "time_ns")) == 2


# FAILURES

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


def test_main_fails_on_missing_or_garbled_waves(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as stop:
        run_main(tmp_path, monkeypatch, capsys)
    assert stop.value.code not in (0, None)
    rows = waves([3e-6, 4e-6], level((3e-6 + 8 * NS, VDD), (4e-6 + 9 * NS, 0.0)))
    path = write(tmp_path / decision_time.WAVES, rows)
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].rsplit(" ", 2)[0] + " - 0.9"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit) as stop:
        run_main(tmp_path, monkeypatch, capsys)
    assert stop.value.code not in (0, None)
    path.write_text("\n".join(path.read_text().splitlines()[:4000]) + "\n")
    with pytest.raises(SystemExit) as stop:
        run_main(tmp_path, monkeypatch, capsys)
    assert stop.value.code not in (0, None)
    assert "crossings" not in capsys.readouterr().out


def test_main_fails_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        decision_time.main()
    assert stop.value.code not in (0, None)


def test_written_file_is_read(tmp_path):
    rows = waves([3e-6], level((3e-6 + 10 * NS, VDD)))
    [decision] = decision_times(read_waves(write(tmp_path / "decision_waves.txt", rows)))
    assert decision.delay == pytest.approx(10 * NS, abs=1 * NS)
    assert decision.crossings == 1


def test_a_decision_that_settles_the_wrong_way_fails():
    right = level((3e-6 + 8 * NS, VDD), (4e-6 + 25 * NS, 0.0))
    assert len(check_directions(decision_times(waves([3e-6, 4e-6], right)))) == 2
    wrong = level((1e-6, VDD), (3e-6 + 8 * NS, 0.0), (4e-6 + 25 * NS, VDD))
    with pytest.raises(WaveError):
        check_directions(decision_times(waves([3e-6, 4e-6], wrong)))
