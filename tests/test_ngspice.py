import pytest

from gaito import measure, ngspice

DIVIDER = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
print v(b)
.endc
.end
"""


def test_run_keeps_deck_and_log(tmp_path):
    out = ngspice.run(tmp_path, "divider", DIVIDER)
    assert "5.000000e-01" in out
    assert (tmp_path / "divider.sp").read_text() == DIVIDER
    assert "5.000000e-01" in (tmp_path / "divider.log").read_text()


def test_error_line_is_refused(tmp_path):
    deck = DIVIDER.replace("print v(b)", "print v(b)\necho \"error: the bench found no value\"")
    with pytest.raises(ngspice.SimulationError, match="reported an error"):
        ngspice.run(tmp_path, "divider", deck)
    assert (tmp_path / "divider.log").exists()


def test_non_zero_exit_is_refused(tmp_path):
    deck = DIVIDER.replace("print v(b)", "print v(b)\nquit 1")
    with pytest.raises(ngspice.SimulationError, match="exited 1"):
        ngspice.run(tmp_path, "divider", deck)


def test_refusal_is_a_measurement_error():
    assert issubclass(ngspice.SimulationError, measure.MeasurementError)
