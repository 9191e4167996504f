import pytest

from sizing_tables import WIDTH, parse


def row(vgs, current, gm, gds, vth, vdsat):
    """One wrdata row of one device: each vector comes after a copy of the sweep value."""
    return [vgs, current, vgs, gm, vgs, gds, vgs, vth, vgs, vdsat]


def test_known_row():
    text = " ".join(map(str, row(0.6, 10e-6, 200e-6, 1e-6, 0.45, 0.1))) + "\n"
    (found,) = parse(text, [1.0], "n")
    assert found["gm_id"] == pytest.approx(20.0)
    assert found["id_per_um"] == pytest.approx(10e-6 / WIDTH)
    assert found["gds_per_um"] == pytest.approx(1e-6 / WIDTH)
    assert found["vgs"] == pytest.approx(0.6)


def test_pmos_signs_are_dropped():
    text = " ".join(map(str, row(-0.7, -5e-6, -60e-6, 2e-7, -0.5, -0.12))) + "\n"
    (found,) = parse(text, [2.0], "p")
    assert found["gm_id"] == pytest.approx(12.0)
    assert found["vgs"] == pytest.approx(0.7) and found["vth"] == pytest.approx(0.5)


def test_two_lengths_keep_their_columns():
    text = " ".join(map(str, row(0.6, 10e-6, 200e-6, 1e-6, 0.45, 0.1) + row(0.6, 2e-6, 50e-6, 1e-7, 0.5, 0.08))) + "\n"
    short, long = parse(text, [0.5, 4.0], "n")
    assert (short["l_um"], long["l_um"]) == (0.5, 4.0)
    assert short["gm_id"] == pytest.approx(20.0) and long["gm_id"] == pytest.approx(25.0)


@pytest.mark.parametrize("text", ["", "0.6 1e-5 0.6\n", "a b c d e f g h i j\n"])
def test_garbled_sweep_fails(text):
    with pytest.raises(ValueError):
        parse(text, [1.0], "n")
