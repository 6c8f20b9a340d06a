import numpy as np
import pytest

from gaito import cvplot, measure

CARRIER = 14e9
OMEGA = 2 * np.pi * CARRIER


def drive(cap=100e-15, conductance=0.0, amplitude=0.4, offset=0.47, points=6000, stop=1.5e-9):
    t = np.sort(np.random.default_rng(7).uniform(0, stop, points))
    t[0], t[-1] = 0.0, stop
    voltage = offset + amplitude * np.sin(OMEGA * t)
    current = cap * amplitude * OMEGA * np.cos(OMEGA * t) + conductance * (voltage - offset)
    return t, current, voltage


def test_known_capacitance():
    t, current, voltage = drive(cap=100e-15)
    assert cvplot.fundamental_capacitance(t, current, voltage) == pytest.approx(100e-15, rel=2e-3)


def test_amplitude_does_not_scale_the_answer():
    small = cvplot.fundamental_capacitance(*drive(cap=50e-15, amplitude=0.1))
    large = cvplot.fundamental_capacitance(*drive(cap=50e-15, amplitude=0.8))
    assert small == pytest.approx(50e-15, rel=2e-3)
    assert large == pytest.approx(50e-15, rel=2e-3)


def test_loss_is_not_capacitance():
    t, current, voltage = drive(cap=0.0, conductance=1e-3)
    assert abs(cvplot.fundamental_capacitance(t, current, voltage)) < 0.5e-15


def test_inductive_current_reads_negative():
    t, current, voltage = drive(cap=80e-15)
    assert cvplot.fundamental_capacitance(t, -current, voltage) == pytest.approx(-80e-15, rel=2e-3)


@pytest.mark.parametrize("spoil", ["nan", "short", "flat", "length"])
def test_bad_input_fails(spoil):
    t, current, voltage = drive()
    if spoil == "nan":
        current[100] = np.nan
    elif spoil == "short":
        t, current, voltage = drive(stop=0.5e-9, points=2000)
    elif spoil == "flat":
        voltage = np.zeros_like(voltage)
    else:
        current = current[:-5]
    with pytest.raises(measure.WaveformError):
        cvplot.fundamental_capacitance(t, current, voltage)


def test_window_must_hold_whole_cycles():
    t, current, voltage = drive()
    with pytest.raises(measure.WaveformError):
        cvplot.fundamental_capacitance(t, current, voltage, window=0.95e-9)


def test_sweep_needs_files(tmp_path):
    with pytest.raises(measure.WaveformError):
        cvplot.sweep(tmp_path)
