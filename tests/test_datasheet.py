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


def test_step_codes_beside_the_count_and_the_model():
    text = "clock  1  code   0  count   1  model   0\nclock  2  code   1  count   2  model   1\n"
    assert step_codes(text) == [0, 1]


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


# CHARACTERISTICS TABLE

from datasheet_table import TableError, characteristics, values  # noqa: E402

ROWS = [
    {"name": "settle", "figure": "track.settle_clocks", "max": 40, "unit": "clocks", "about": "settling"},
    {"name": "trim_span", "figure": "trim.span_mv", "min": 10.0, "unit": "mV", "about": "span"},
    {"name": "noise", "figure": "noise.input_mv", "max": 0.12, "unit": "mV", "about": "noise"},
]


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_characteristics_pick_least_typical_and_greatest(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nsettle,ss_cold,36,clocks,schematic\nsettle,tt,34,clocks,schematic\n"
                 "settle,ff_hot,33,clocks,schematic\ntrim_span,tt sample 2,11.5,mV,schematic\ntrim_span,tt sample 1,11.1,mV,schematic\n")
    lines = characteristics(ROWS, values(path))
    assert lines[0][1:4] == ["33", "34", "36"]
    assert lines[0][5] == "at most 40"
    assert lines[1][1:4] == ["11.1", "", "11.5"]
    assert lines[1][6] == "extracted core"
    assert lines[2][6] == "not measured"


def test_values_refuse_a_garbled_value(tmp_path):
    with pytest.raises(TableError):
        values(write(tmp_path, "row,where,value\nsettle,tt,thirty\n"))


def test_values_refuse_missing_columns_and_files(tmp_path):
    with pytest.raises(TableError):
        values(write(tmp_path, "row,value\nsettle,34\n"))
    with pytest.raises(TableError):
        values(tmp_path / "absent.csv")


def test_model_agreement_is_named_for_the_model(tmp_path):
    rows = [*ROWS, {"name": "model_agreement", "figure": "track.code_diff_lsb", "max": 1, "unit": "LSB", "about": "model"}]
    path = write(tmp_path, "row,where,value,unit,netlist\nsettle,tt,34,clocks,schematic\nmodel_agreement,tt,0,LSB,schematic\n")
    lines = characteristics(rows, values(path))
    assert lines[0][6] == "extracted core, other blocks schematic"
    assert lines[3][6] == "model against transistors"
