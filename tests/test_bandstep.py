import math

import numpy as np
import pytest

from gaito import bandstep, measure


def stepped(before=14.0e9, after=14.2e9, tau=20e-9, stop=200e-9, dt=2e-12, rail_tau=20e-9):
    t = np.arange(0.0, stop, dt)
    late = np.clip(t - bandstep.STEP_S, 0.0, None)
    freq = np.where(t < bandstep.STEP_S, before, after + (before - after) * np.exp(-late / tau))
    phase = 2 * math.pi * np.cumsum(freq) * dt
    vsw = 0.875 - np.where(t < bandstep.STEP_S, 0.0, 0.3 * np.exp(-late / rail_tau))
    return {"time": t, "clk": 0.4 * np.sin(phase), "vsw": vsw}


def test_known_settling():
    found = bandstep.figures(stepped())
    assert found["before_ghz"] == pytest.approx(14.0, abs=1e-3)
    assert found["after_ghz"] == pytest.approx(14.2, abs=1e-3)
    # 200 MHz decays to 0.1% of 14.2 GHz after tau ln(200/14.2); a window's mean lags its end by half
    # a window
    assert found["settle_ns_0p1pct"] == pytest.approx(20 * math.log(200 / 14.2) + 2, abs=1)
    assert found["settle_ns_0p01pct"] > found["settle_ns_0p1pct"] + 30
    assert found["vsw_low_v"] == pytest.approx(0.575, abs=2e-3)
    assert found["vsw_settle_ns"] == pytest.approx(20 * math.log(0.3 / 5e-3), abs=0.5)


def test_slower_rail_settles_later():
    assert bandstep.figures(stepped(rail_tau=40e-9))["vsw_settle_ns"] > bandstep.figures(stepped())["vsw_settle_ns"]


def test_short_record_fails():
    with pytest.raises(measure.MeasurementError):
        bandstep.figures(stepped(stop=14e-9))


def test_missing_file_fails(tmp_path, capsys):
    assert bandstep.main([str(tmp_path)]) != 0
    assert "cannot be read" in capsys.readouterr().err
