import pytest

from ngspice_session import ERROR, SimulationError, iterations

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


@pytest.mark.parametrize("line", [
    "stdout Instance: a.xchip.xctrl.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 17/0.",
    "stdout d_cosim failed to load simulation binary.",
])
def test_cosimulation_faults_are_errors(line):
    assert ERROR.search(line)
