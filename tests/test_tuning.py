import math
import re

import numpy as np
import pytest

from gaito import measure, tuning
from gaito.tuning import SearchError

import signals

TARGET = 14e9
TOLERANCE = 100e6


def band_curve(centre, step=1.03, gain=0.5e9):
    """Carrier against vtune: an S-shaped rise, steeper at low vtune, centre at band 2 and 0.6 V."""
    def carrier(band, vtune):
        rise = math.tanh((vtune - 0.35) / 0.4) - math.tanh(0.25 / 0.4)
        return centre * step ** (2 - band) + gain * rise
    return carrier


class Counted:
    def __init__(self, carrier):
        self.carrier = carrier
        self.calls = []

    def __call__(self, band, vtune):
        self.calls.append((band, vtune))
        return self.carrier(band, vtune)


# search

def test_nominal_setting_is_taken_at_once():
    carrier = Counted(band_curve(13.93e9))
    band, vtune, freq, runs = tuning.search_setting(carrier)
    assert (band, vtune, runs) == (2, 0.6, 1)
    assert freq == pytest.approx(13.93e9)


@pytest.mark.parametrize("centre,expected_band", [
    (14.33e9, 2), (14.45e9, 2), (13.72e9, 2), (13.70e9, 1), (13.55e9, 1), (14.70e9, 3),
    (15.00e9, 3),
], ids=["high in band", "near the band's low end", "low in band", "above band",
        "far above band", "below band", "far below band"])
def test_search_lands_within_tolerance(centre, expected_band):
    curve = band_curve(centre)
    carrier = Counted(curve)
    band, vtune, freq, runs = tuning.search_setting(carrier)
    assert band == expected_band
    assert 0.1 <= vtune <= 1.1
    assert abs(freq - TARGET) <= TOLERANCE
    assert freq == curve(band, vtune)
    assert runs == len(carrier.calls) <= tuning.SEARCH_RUNS
    assert carrier.calls[0] == (2, 0.6)
    assert carrier.calls[-1] == (band, vtune)


def test_search_moves_vtune_the_right_way():
    for centre, sign in ((14.33e9, -1), (13.72e9, 1)):
        carrier = Counted(band_curve(centre))
        tuning.search_setting(carrier)
        assert sign * (carrier.calls[1][1] - 0.6) > 0


def test_search_prefers_the_start_band_where_it_holds_the_target():
    # bands 1 and 2 both reach 14 GHz here
    carrier = Counted(band_curve(13.80e9, step=1.02))
    band, _, _, _ = tuning.search_setting(carrier)
    assert band == 2
    assert {call[0] for call in carrier.calls} == {2}


def test_search_is_bounded_by_count():
    carrier = Counted(band_curve(14.33e9))
    with pytest.raises(SearchError, match="2 transients"):
        tuning.search_setting(carrier, runs=2)
    assert len(carrier.calls) == 2


def test_a_hole_between_bands_is_reported():
    carrier = Counted(band_curve(13.70e9, step=1.08))
    with pytest.raises(SearchError, match="hole"):
        tuning.search_setting(carrier)
    assert len(carrier.calls) <= tuning.SEARCH_RUNS


@pytest.mark.parametrize("centre", [12.0e9, 16.5e9])
def test_a_target_beyond_every_band_is_reported(centre):
    with pytest.raises(SearchError):
        tuning.search_setting(band_curve(centre))


@pytest.mark.parametrize("value", [float("nan"), 14.0, None, "14e9", -14e9, float("inf")])
def test_search_rejects_a_garbled_carrier(value):
    with pytest.raises(measure.WaveformError):
        tuning.search_setting(lambda band, vtune: value)


@pytest.mark.parametrize("start", [(4, 0.6), (-1, 0.6), (2, 0.05), (2, 1.2)])
def test_search_rejects_a_start_outside_the_ranges(start):
    with pytest.raises(ValueError):
        tuning.search_setting(band_curve(13.93e9), start=start)


# push and dfdi without ngspice

PUSHING = 100e6
CORE = 1.0e-3
CORE_PER_V = 0.10
DFDI = -640e6 / 1e-3
HOLD = 0.97
HOLD_PER_V = 0.004
CORE_PER_HOLD = 5.0


class Circuit:
    """Stand-in for the whole-circuit transient, with known pushing, core current and df/di."""

    def __init__(self, centre=13.93e9, drift=None):
        self.curve = band_curve(centre)
        self.drift = drift or {}
        self.runs = []

    @staticmethod
    def settled(dv):
        return HOLD + HOLD_PER_V * dv

    def core(self, dv, isink, hold):
        offset = hold - self.settled(dv)
        return CORE * (1 + CORE_PER_V * dv) * (1 + CORE_PER_HOLD * offset) * isink / tuning.REFERENCE_A

    def transient(self, bench, name, band, vtune, dv, isink, hold):
        self.runs.append((name, band, vtune, dv, isink, hold))
        core = self.core(dv, isink, hold)
        freq = self.curve(band, vtune) + PUSHING * dv + DFDI * (core - CORE)
        kind = re.sub(r"\d+$", "", name)
        if kind in ("push_settle", "push_search", "push_corner"):
            kind = "search"
        rate = self.drift.get(kind, 0.0) / 3e-9
        t = signals.ngspice_time(8e-9, 1e-12, seed=len(self.runs))
        tank = signals.chirp(t, 0.8, freq=freq, rate=rate, phase=0.3)
        phase = 2 * np.pi * (freq * t + rate * t * t / 2) + 0.3
        coil = core * tuning.COIL_OHM + 5e-3 * np.cos(2 * phase)
        vvar = np.full_like(t, 0.9 + 0.1 * (isink - tuning.REFERENCE_A) / tuning.REFERENCE_A)
        # the tail settles halfway toward its steady value from any hold
        tail = np.full_like(t, (hold + self.settled(dv)) / 2)
        return {"time": t, "tank": tank, "coil": coil, "vvar": vvar, "tail": tail}


@pytest.fixture
def environment(monkeypatch, tmp_path):
    def set_vdd(vdd):
        monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    (tmp_path / "header.spice").write_text(".lib cornerMOSlv.lib mos_tt\n")
    (tmp_path / "cells.spice").write_text(".subckt core a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    set_vdd(1.14)
    return set_vdd


def run_bench(monkeypatch, capsys, circuit, bench):
    monkeypatch.setattr(tuning.Bench, "transient",
                        lambda self, *args: circuit.transient(self, *args))
    code = tuning.main([bench])
    out, err = capsys.readouterr()
    return code, out, err


def parse(out):
    values = {}
    for line in out.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line)
        assert match, f"unexpected line {line!r}"
        values[match[1]] = float(match[2])
    return values


@pytest.mark.parametrize("vdd,step", [(1.14, 0.06), (1.2, -0.06), (1.26, -0.06)])
def test_push_known_answer(monkeypatch, capsys, environment, vdd, step):
    environment(vdd)
    circuit = Circuit()
    code, out, err = run_bench(monkeypatch, capsys, circuit, "push")
    assert code == 0, err
    values = parse(out)

    # each supply point settles within HOLD_TOLERANCE of the map, so within twice that of its
    # fixed point (the stand-in's map has slope 0.5), which moves the core current and the carrier
    hold_error = 2 * measure.HOLD_TOLERANCE
    carrier_error = abs(DFDI) * CORE * CORE_PER_HOLD * hold_error
    assert values["pushing_mhz_per_v"] == pytest.approx(
        abs(PUSHING + DFDI * CORE * CORE_PER_V) / 1e6, abs=0.5 + 2 * carrier_error / abs(step) / 1e6)
    first = CORE
    second = CORE * (1 + CORE_PER_V * step)
    core_error = CORE * CORE_PER_HOLD * hold_error
    assert values["core0_ma"] == pytest.approx(first * 1e3, abs=1e-4 + core_error * 1e3)
    assert values["core1_ma"] == pytest.approx(second * 1e3, abs=1e-4 + core_error * 1e3)
    assert values["core_pct_per_v"] == pytest.approx(
        CORE_PER_V * 100, abs=0.05 + 2 * core_error / CORE / abs(step) * 100)
    assert values["push_band"] == 2
    assert values["push_vtune_v"] == pytest.approx(0.6)
    assert [run[3] for run in circuit.runs][:3] == [0.0, 0.0, 0.0]
    assert set(run[3] for run in circuit.runs[3:]) == {step}
    assert values["push_hold0_v"] == pytest.approx(HOLD, abs=hold_error)
    assert values["push_hold1_v"] == pytest.approx(HOLD + HOLD_PER_V * step, abs=hold_error)


def test_push_searches_before_stepping(monkeypatch, capsys, environment):
    circuit = Circuit(centre=13.70e9)
    code, out, err = run_bench(monkeypatch, capsys, circuit, "push")
    assert code == 0, err
    values = parse(out)
    assert values["push_band"] == 1
    assert abs(values["push_f0_ghz"] * 1e9 - TARGET) <= TOLERANCE

    # the search runs at the settled hold of band 2, and both supply points settle their own
    band, vtune = values["push_band"], values["push_vtune_v"]
    assert circuit.runs[-1][1:4] == (band, pytest.approx(vtune), 0.06)
    assert circuit.runs[-1][5] == pytest.approx(HOLD + HOLD_PER_V * 0.06, abs=2 * measure.HOLD_TOLERANCE)


def test_nearest_setting_at_a_given_hold_makes_no_settle_run(monkeypatch, tmp_path, environment):
    circuit = Circuit(centre=13.70e9)
    monkeypatch.setattr(tuning.Bench, "transient", lambda self, *args: circuit.transient(self, *args))
    band, vtune, hold, runs = tuning.nearest_setting(tuning.Bench(tmp_path), "setting", HOLD + 0.002)
    assert (band, runs) == (1, len(circuit.runs))
    assert [run[0] for run in circuit.runs] == [f"setting_search{count}" for count in range(1, runs + 1)]
    assert hold == pytest.approx(HOLD + 0.002)
    assert all(run[5] == hold for run in circuit.runs)


@pytest.mark.parametrize("drifting", ["search", "push_step"], ids=["first supply", "second supply"])
@pytest.mark.parametrize("drift", [2.5e6, -2.5e6])
def test_push_refuses_a_drifting_carrier(monkeypatch, capsys, environment, drifting, drift):
    circuit = Circuit(drift={drifting: drift})
    code, out, err = run_bench(monkeypatch, capsys, circuit, "push")
    assert code == tuning.EXIT_REFUSED
    assert out == ""
    assert "carrier moved" in err


def test_push_accepts_a_drift_inside_the_bound(monkeypatch, capsys, environment):
    circuit = Circuit(drift={"search": 1.2e6, "push_step": -1.2e6})
    code, out, err = run_bench(monkeypatch, capsys, circuit, "push")
    assert code == 0, err
    assert "pushing_mhz_per_v" in parse(out)


def test_push_fails_when_the_search_fails(monkeypatch, capsys, environment):
    circuit = Circuit(centre=12.0e9)
    code, out, err = run_bench(monkeypatch, capsys, circuit, "push")
    assert code == tuning.EXIT_INPUT
    assert out == ""
    assert len(circuit.runs) <= tuning.SEARCH_RUNS


def test_dfdi_known_answer(monkeypatch, capsys, environment):
    circuit = Circuit()
    code, out, err = run_bench(monkeypatch, capsys, circuit, "dfdi")
    assert code == 0, err
    values = parse(out)
    assert values["dfdi_mhz_per_ma"] == pytest.approx(DFDI * 1e-9, abs=2.0)
    assert values["dfdi_core0_ma"] == pytest.approx(0.985, abs=1e-4)
    assert values["dfdi_core1_ma"] == pytest.approx(1.015, abs=1e-4)
    assert values["dfdi_dvvar_mv"] == pytest.approx(0.0, abs=1e-3)
    assert [run[5] for run in circuit.runs[-2:]] == [
        pytest.approx(HOLD - 3e-3, abs=1e-5), pytest.approx(HOLD + 3e-3, abs=1e-5)]


def test_dfdi_refuses_a_drifting_carrier(monkeypatch, capsys, environment):
    circuit = Circuit(drift={"dfdi_high": 2.5e6})
    code, out, err = run_bench(monkeypatch, capsys, circuit, "dfdi")
    assert code == tuning.EXIT_REFUSED
    assert out == ""


def test_tune_prints_the_coverage(monkeypatch, capsys, environment):
    circuit = Circuit()
    code, out, err = run_bench(monkeypatch, capsys, circuit, "tune")
    assert code == 0, err
    values = parse(out)
    assert values["f_low_ghz"] == pytest.approx(band_curve(13.93e9)(3, 0.1) / 1e9, abs=1e-3)
    assert values["f_high_ghz"] == pytest.approx(band_curve(13.93e9)(0, 1.1) / 1e9, abs=1e-3)
    assert len(circuit.runs) == 8 + 3


def test_missing_environment_fails(monkeypatch, environment):
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(SystemExit):
        tuning.main(["push"])


# decks

def test_deck_holds_the_whole_circuit(tmp_path, environment):
    text = tuning.deck_text("probe", 3, 0.1, 0.06, 51.5e-6, 0.985, tuning.OPERATING)
    assert "$ROOT" not in text
    assert ".include $" not in text
    assert "reference_mirror" in text
    assert f".include {tmp_path / 'cells_joined.spice'}" in text.splitlines()
    for line in ("alterparam band=3", "alterparam vtune=0.1000", "alterparam dv=0.0600",
                 "alterparam isink=5.15e-05", "alterparam vhold=0.985000", "alterparam kickq=1.2e-13",
                 f"tran 2p {tuning.STOP_NS:g}n 0 2p",
                 "wrdata probe.txt tank tail coil vvar"):
        assert line in text.splitlines()


def test_hold_that_never_settles_is_refused(monkeypatch, capsys, environment):
    circuit = Circuit()
    original = circuit.transient

    def running_away(bench, name, band, vtune, dv, isink, hold):
        data = original(bench, name, band, vtune, dv, isink, hold)
        data["tail"] = data["tail"] + 0.01 * len(circuit.runs)
        return data
    circuit.transient = running_away
    code, out, err = run_bench(monkeypatch, capsys, circuit, "tune")
    assert code == tuning.EXIT_REFUSED
    assert out == ""
    assert "did not settle" in err
    assert len(circuit.runs) == tuning.SETTLE_RUNS


# hold search

@pytest.mark.parametrize("start", [0.9, 1.05])
def test_next_hold_reaches_a_linear_fixed_point(start):
    def tail(hold):
        return 0.97 + 0.4 * (hold - 0.97)
    history = [(start, tail(start))]
    while True:
        following = measure.next_hold(history)
        if following is None:
            break
        history.append((following, tail(following)))
        assert len(history) <= 4
    assert history[-1][0] == pytest.approx(0.97, abs=measure.HOLD_TOLERANCE)
    # a factor of 2 in the step would miss the fixed point
    assert len(history) == 3


def test_next_hold_stops_inside_the_tolerance():
    assert measure.next_hold([(0.97, 0.97003)]) is None
    # the first step is a newton step with the measured slope of the map
    assert measure.next_hold([(0.97, 0.9701)]) == pytest.approx(0.97 + 0.0001 / (1 - measure.HOLD_MAP_SLOPE))


@pytest.mark.parametrize("history", [[], [(0.97,)], [("x", 0.97)], [(0.97, float("nan"))], [(970.0, 0.97)]])
def test_next_hold_rejects_garbled_input(history):
    with pytest.raises(measure.WaveformError):
        measure.next_hold(history)


def test_hold_guess_matches_the_spice_table():
    line = next(line for line in (tuning.ROOT / "benches" / "hold_start.sp").read_text().splitlines()
                if line.startswith("bhold"))
    match = re.fullmatch(
        r"bhold hset 0 v = \{vdd\} > ([\d.]+) \? ([\d.]+) : \(\{vdd\} > ([\d.]+) \? ([\d.]+) : "
        r"\(temper < ([\d.]+) \? ([\d.]+) : ([\d.]+)\)\)", line.strip())
    assert match, line
    high, fast, mid, typical, cold, slow_cold, slow = map(float, match.groups())
    assert tuning.hold_guess(high + 0.01, 27) == fast
    assert tuning.hold_guess(mid + 0.01, 27) == typical
    assert tuning.hold_guess(mid - 0.01, cold - 1) == slow_cold
    assert tuning.hold_guess(mid - 0.01, cold + 1) == slow


def test_fixture_defaults_are_the_nominal_setting():
    text = (tuning.ROOT / "benches" / "whole_circuit.sp").read_text()
    match = re.search(r"^\.param band=(\S+) vtune=(\S+)", text, re.MULTILINE)
    assert match, "the fixture sets no band and vtune"
    assert (int(match.group(1)), float(match.group(2))) == measure.NOMINAL_SETTING


def test_osc_reference_runs_take_the_same_kick():
    text = tuning.OSC_DECK.read_text()
    match = re.search(r"^alterparam kickq=(\d+(?:\.\d+)?)f\s*$", text, re.MULTILINE)
    assert match, "the osc deck sets no kick for its reference runs"
    assert float(match.group(1)) * 1e-15 == pytest.approx(tuning.KICK_C)
