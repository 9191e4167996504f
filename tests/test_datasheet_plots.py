import pytest

from datasheet_plots import DataError, figures, step_codes, trimmed_offsets

TRIM_LOG = """trim_code = 27
offset at 1.8 V, 27 C: +0.0175 mV
offset at 1.62 V, 27 C: +0.0400 mV
offset at 1.98 V, 27 C: -0.0075 mV
offset at 1.8 V, -40 C: -0.2060 mV
offset at 1.8 V, 125 C: +0.4187 mV
"""


def test_step_codes_in_clock_order():
    assert step_codes("clock  1  code   0\nclock  2  code   1\nclock  3  code  16\n") == [0, 1, 16]


def test_step_codes_refuse_a_missing_clock():
    with pytest.raises(DataError):
        step_codes("clock  1  code   0\nclock  3  code   1\n")


def test_step_codes_refuse_an_empty_log():
    with pytest.raises(DataError):
        step_codes("settle_clocks = 34\n")


def test_trimmed_offsets_keep_their_signs():
    supply, temperature = trimmed_offsets(TRIM_LOG)
    assert supply == [0.0175, 0.04, -0.0075]
    assert temperature == [-0.206, 0.4187]


def test_trimmed_offsets_refuse_a_missing_temperature():
    with pytest.raises(DataError):
        trimmed_offsets(TRIM_LOG.replace("offset at 1.8 V, 125 C: +0.4187 mV\n", ""))


def test_figures_refuse_a_repeated_or_missing_name():
    assert figures("a = 1.5\nb = -2\n", ["a", "b"]) == {"a": 1.5, "b": -2.0}
    with pytest.raises(DataError):
        figures("a = 1.5\na = 2\n", ["a"])
    with pytest.raises(DataError):
        figures("b = 1\n", ["a"])
