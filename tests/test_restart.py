"""Known answers of the restart post script on synthetic records."""

import numpy as np
import pytest

import signals
from gaito import measure, restart

TAU = 0.3e-9
FINAL = 0.8
INITIAL = 1e-4


def record(on_ns, restarts=True, off_ns=restart.OFF_NS, tail_ns=14.0):
    """en high from 0, low at off_ns, high at on_ns; the quiet interval is sampled sparsely."""
    first = signals.ngspice_time(off_ns * 1e-9 + 3e-9, 1e-12, seed=2)
    quiet = np.linspace(first[-1], on_ns * 1e-9 - 1e-9, 200)[1:]
    last = on_ns * 1e-9 - 1e-9 + signals.ngspice_time(tail_ns * 1e-9 + 1e-9, 1e-12, seed=3)[1:]
    t = np.concatenate((first, quiet, last))
    envelope = signals.growth_envelope(t, 0.0, TAU, INITIAL, FINAL)
    off = t > off_ns * 1e-9
    envelope[off] = envelope[off] * np.exp(-(t[off] - off_ns * 1e-9) / TAU) + INITIAL
    if restarts:
        on = t >= on_ns * 1e-9
        envelope[on] = signals.growth_envelope(t[on], on_ns * 1e-9, TAU, INITIAL, FINAL)
    return {"time": t, "tank": envelope * np.sin(2 * np.pi * signals.CARRIER * t)}


def expected_ns(on_ns):
    level = measure.STARTUP_FRACTION * FINAL
    return (signals.growth_crossing(on_ns * 1e-9, TAU, INITIAL, FINAL, level) - on_ns * 1e-9) / 1e-9


@pytest.mark.parametrize("on_ns", [15.0, 20010.0], ids=["short", "long"])
def test_restart_known_answer(on_ns):
    got = restart.restart_ns(record(on_ns), on_ns=on_ns)
    assert got == pytest.approx(expected_ns(on_ns), abs=0.08)


def start_record(on_ns=restart.LONG_ON_NS, stop_ns=15.0):
    t = signals.ngspice_time(stop_ns * 1e-9, 1e-12, seed=4)
    envelope = signals.growth_envelope(t, on_ns * 1e-9, TAU, INITIAL, FINAL)
    return {"time": t, "tank": envelope * np.sin(2 * np.pi * signals.CARRIER * t)}


def test_start_after_a_long_interval_known_answer():
    assert restart.start_ns(start_record()) == pytest.approx(expected_ns(restart.LONG_ON_NS), abs=0.08)


def test_no_restart_is_refused():
    with pytest.raises(measure.NotOscillating):
        restart.restart_ns(record(15.0, restarts=False), on_ns=15.0)


def test_post_script_prints_both_figures(tmp_path, capsys):
    signals.write_wrdata(tmp_path / restart.RUNS["short"], record(restart.SHORT_ON_NS))
    signals.write_wrdata(tmp_path / restart.RUNS["long"], start_record())
    assert restart.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out.split("\n")
    assert [line.split(" = ")[0] for line in out if line] == ["restart_short_ns", "restart_long_ns"]


def test_missing_file_is_an_input_error(tmp_path, capsys):
    signals.write_wrdata(tmp_path / restart.RUNS["short"], record(restart.SHORT_ON_NS))
    assert restart.main(["--dir", str(tmp_path)]) == restart.EXIT_INPUT
    assert "restart_long.txt" in capsys.readouterr().err
