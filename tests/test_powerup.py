"""Known answers of the powerup post script on synthetic records."""

import numpy as np
import pytest

import signals
from gaito import measure, powerup

TAU = 0.3e-9
FINAL = 0.8
INITIAL = 1e-4
QUIET = 1e-3
ORIGIN = 212e-6


def quiet_record(taus=(80e-6, 27e-6, 20e-6, 5e-6), stop=QUIET):
    t = np.linspace(0, stop, 20001)
    data = {"time": t}
    for node, tau in zip(powerup.BIAS_NODES, taus):
        data[node] = 0.6 + 0.5 * np.exp(-t / tau)
    return data


def settle_answer(tau, stop=QUIET):
    return -tau * np.log((powerup.SETTLE_TOLERANCE + 0.5 * np.exp(-stop / tau)) / 0.5)


def start_record(enable, stop_ns=14.0, step=1e-12, origin=None):
    t = signals.ngspice_time(stop_ns * 1e-9, step, seed=5)
    envelope = signals.growth_envelope(t, enable, TAU, INITIAL, FINAL)
    data = {"time": t, "tank": envelope * np.sin(2 * np.pi * signals.CARRIER * t)}
    if origin is not None:
        data["origin"] = np.full(t.size, origin)
    return data


def expected_startup(enable):
    level = measure.STARTUP_FRACTION * FINAL
    return signals.growth_crossing(enable, TAU, INITIAL, FINAL, level) - enable


@pytest.mark.parametrize("slowest", range(4))
def test_bias_settle_takes_the_slowest_node(slowest):
    taus = [10e-6, 20e-6, 30e-6, 40e-6]
    taus[slowest] = 80e-6
    got = powerup.bias_settle(quiet_record(taus))
    assert got == pytest.approx(settle_answer(80e-6), rel=1e-3)
    assert 490e-6 < got < 510e-6


def test_bias_still_settling_is_refused():
    with pytest.raises(measure.MeasurementError, match="still settling"):
        powerup.bias_settle(quiet_record(stop=0.6e-3, taus=(160e-6, 1e-6, 1e-6, 1e-6)))


def test_start_counts_from_enable():
    time, step = powerup.start(start_record(1e-9), 1e-9)
    assert time == pytest.approx(expected_startup(1e-9), abs=10e-12)
    assert step <= 1.5e-12


def test_coarse_steps_after_enable_are_refused():
    with pytest.raises(measure.WaveformError, match="above 2 ps"):
        powerup.start(start_record(1e-9, step=3e-12), 1e-9)


def test_a_core_that_does_not_start_is_refused():
    data = start_record(1e-9)
    data["tank"] = signals.narrowband_noise(data["time"], 1e-3)
    with pytest.raises(measure.NotOscillating):
        powerup.start(data, 1e-9)


def write_case(folder, high_origin=ORIGIN):
    signals.write_wrdata(folder / powerup.QUIET_FILE.format("low"), quiet_record())
    signals.write_wrdata(folder / powerup.START_FILE.format("low"),
                         start_record(powerup.ENABLE_NS * 1e-9, origin=QUIET))
    signals.write_wrdata(folder / powerup.START_FILE.format("high"), start_record(0.0, origin=high_origin))


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines() if line}


def test_post_script_prints_every_figure(tmp_path, capsys):
    write_case(tmp_path)
    assert powerup.main(["--dir", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert list(figures) == ["bias_settle_us", "startup_ns", "startup_step_ps", "powerup_ns", "powerup_step_ps"]
    assert figures["bias_settle_us"] == pytest.approx(settle_answer(80e-6) / 1e-6, rel=1e-3)
    assert figures["startup_ns"] == pytest.approx(expected_startup(1e-9) / 1e-9, abs=0.01)
    assert figures["powerup_ns"] == pytest.approx((ORIGIN + expected_startup(0.0)) / 1e-9, abs=0.1)


def test_bias_is_printed_when_the_core_does_not_start(tmp_path, capsys):
    write_case(tmp_path)
    data = start_record(powerup.ENABLE_NS * 1e-9, origin=QUIET)
    data["tank"] = signals.narrowband_noise(data["time"], 1e-3)
    signals.write_wrdata(tmp_path / powerup.START_FILE.format("low"), data)
    assert powerup.main(["--dir", str(tmp_path)]) == powerup.EXIT_REFUSED
    assert list(printed(capsys)) == ["bias_settle_us", "powerup_ns", "powerup_step_ps"]


def test_missing_file_is_an_input_error(tmp_path, capsys):
    write_case(tmp_path)
    (tmp_path / powerup.QUIET_FILE.format("low")).unlink()
    assert powerup.main(["--dir", str(tmp_path)]) == powerup.EXIT_INPUT
    assert "powerup_quiet_low.txt" in capsys.readouterr().err


@pytest.mark.parametrize("origin", [-1e-6, "mixed"])
def test_garbled_origin_is_an_input_error(tmp_path, capsys, origin):
    write_case(tmp_path)
    data = start_record(0.0, origin=ORIGIN)
    if origin == "mixed":
        data["origin"][5] = 2 * ORIGIN
    else:
        data["origin"][:] = origin
    signals.write_wrdata(tmp_path / powerup.START_FILE.format("high"), data)
    assert powerup.main(["--dir", str(tmp_path)]) == powerup.EXIT_INPUT
    assert "origin" in capsys.readouterr().err
