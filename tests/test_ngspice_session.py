import pytest

from ngspice_session import SimulationError, iterations

RUSAGE = """stdout Nominal temperature = 27
stdout Total iterations = 52616
stdout Transient iterations = 51099
stdout Circuit Equations = 7878
stdout Transient iterations for the last time point = 3"""


def test_total_iterations_not_the_transient_share():
    assert iterations(RUSAGE) == 52616


@pytest.mark.parametrize("garbled", ["", RUSAGE.replace("= 52616", "= many"), RUSAGE.replace("Total", "Totla")])
def test_missing_count_fails(garbled):
    with pytest.raises(SimulationError):
        iterations(garbled)
