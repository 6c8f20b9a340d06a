import math
from pathlib import Path

import numpy as np
import pytest

from gaito import isf, measure, model, phasenoise, pn

import signals

CASES = Path(__file__).parent / "cases"


# combiner

def test_tuning_term_known_answer():
    # 1 GHz/V with the 4kT of 1 kohm at 358 K
    density = phasenoise.thermal_density(1e3, 358 - 273.15)
    assert phasenoise.dbc(phasenoise.fm_term(1e9, density, 1e6)) == pytest.approx(-110.0, abs=0.1)


def test_tuning_term_scales_with_gain_and_offset():
    density = phasenoise.thermal_density(1e3, 85)
    base = phasenoise.dbc(phasenoise.fm_term(1e9, density, 1e6))
    assert phasenoise.dbc(phasenoise.fm_term(2e9, density, 1e6)) - base == pytest.approx(6.02, abs=0.01)
    assert phasenoise.dbc(phasenoise.fm_term(1e9, density, 2e6)) - base == pytest.approx(-6.02, abs=0.01)
    assert phasenoise.fm_term(-1e9, density, 1e6) == phasenoise.fm_term(1e9, density, 1e6)


def test_isf_term_of_a_sine():
    # h = a sin(x) with white S: mean(h^2 S) = a^2 S / 2
    amplitude, density = 2e12, 1e-22
    phases = phasenoise.uniform_phases(64)
    weighted = np.mean((amplitude * np.sin(phases)) ** 2 * density)
    expected = amplitude ** 2 * density / 2 / (2 * (2 * math.pi * 1e6) ** 2)
    assert phasenoise.isf_term(weighted, 1e6) == pytest.approx(expected, rel=1e-9)


def test_total_adds_powers():
    assert phasenoise.total_dbc([-110, -110]) == pytest.approx(-106.99, abs=0.01)
    assert phasenoise.total_dbc([-100, -120]) == pytest.approx(-99.957, abs=0.001)


@pytest.mark.parametrize("bad", [[], [float("nan")], [-100, float("inf")]])
def test_total_refuses_bad_terms(bad):
    with pytest.raises(measure.WaveformError):
        phasenoise.total_dbc(bad)


@pytest.mark.parametrize("call", [
    lambda: phasenoise.fm_term(1e9, -1e-18, 1e6),
    lambda: phasenoise.fm_term(1e9, 1e-18, 0),
    lambda: phasenoise.fm_term("fast", 1e-18, 1e6),
    lambda: phasenoise.isf_term(0, 1e6),
    lambda: phasenoise.dbc(0),
])
def test_combiner_refuses_garbage(call):
    with pytest.raises(measure.WaveformError):
        call()


# impulse timing and phase shifts

def test_impulse_times_step_a_sixteenth():
    times = phasenoise.impulse_times(1.03e-9, 70e-12, 5e-9, 1.5e-9)
    assert len(times) == 16
    assert times[0] >= 5e-9 and times[0] - 5e-9 < 70e-12
    steps = np.diff(times)
    assert np.allclose(steps, 21 * 70e-12 + 70e-12 / 16)


def synthetic_twins(shifts, frequency=14e9, gap=1.5e-9, lead=5e-9, settle=0.3e-9):
    """Rising crossings of two runs whose phase moves by +shift and -shift after each impulse."""
    period = 1 / frequency
    count = len(shifts)
    times = phasenoise.impulse_times(0.0, period, lead, gap, count)
    stop = times[-1] + gap
    nominal = np.arange(0, stop, period)
    runs = []
    for sign in (1, -1):
        phase = np.zeros_like(nominal)
        for time, shift in zip(times, shifts):
            # the phase reaches its new level within settle after the impulse
            phase += sign * shift * np.clip((nominal - time) / settle, 0, 1)
        runs.append(nominal - phase / (2 * math.pi * frequency))
    return runs, np.array(times)


def test_phase_shifts_known_answer():
    shifts = 0.02 * np.cos(phasenoise.uniform_phases())
    (plus, minus), times = synthetic_twins(shifts)
    phases, found = phasenoise.phase_shifts(plus, minus, times, 14e9)
    assert found == pytest.approx(shifts, abs=1e-9)
    expected = (2 * math.pi * np.arange(16) / 16) % (2 * math.pi)
    assert np.allclose(np.mod(phases - expected + 0.01, 2 * math.pi) - 0.01, 0, atol=1e-6)


def test_phase_shift_sign_follows_the_later_crossing():
    shifts = np.full(16, 0.01)
    (plus, minus), times = synthetic_twins(shifts)
    assert plus[-1] < minus[-1]
    _, found = phasenoise.phase_shifts(plus, minus, times, 14e9)
    assert (found > 0).all()
    _, swapped = phasenoise.phase_shifts(minus, plus, times, 14e9)
    assert swapped == pytest.approx(-found)


def test_phase_shifts_refuse_unsettled_runs():
    shifts = 0.02 * np.cos(phasenoise.uniform_phases())
    (plus, minus), times = synthetic_twins(shifts, settle=1.4e-9)
    with pytest.raises(measure.WaveformError, match="settled"):
        phasenoise.phase_shifts(plus, minus, times, 14e9)


def test_phase_shifts_refuse_unmatched_crossings():
    shifts = 0.02 * np.cos(phasenoise.uniform_phases())
    (plus, minus), times = synthetic_twins(shifts)
    with pytest.raises(measure.NotOscillating):
        phasenoise.phase_shifts(plus[1:], minus, times, 14e9)


def test_phase_shifts_refuse_a_dead_response():
    (plus, minus), times = synthetic_twins(np.zeros(16))
    with pytest.raises(measure.NotOscillating):
        phasenoise.phase_shifts(plus, minus, times, 14e9)


def test_fourier_fit_recovers_harmonics():
    phases = phasenoise.uniform_phases() + 0.01 * np.sin(np.arange(16))
    values = 0.3 + np.cos(phases) - 0.5 * np.sin(2 * phases)
    coefficients = phasenoise.fourier_fit(phases, values)
    assert coefficients[:5] == pytest.approx([0.3, 1.0, 0.0, 0.0, -0.5], abs=1e-9)
    assert phasenoise.rms(phasenoise.fourier_eval(coefficients, phasenoise.uniform_phases(256))) == \
        pytest.approx(math.sqrt(0.09 + 0.5 + 0.125), rel=1e-9)


def test_fine_crossings_of_a_coarse_sine():
    frequency = 14e9
    t = np.arange(0, 1e-9, 2e-12) + 0.3e-12
    x = np.sin(2 * math.pi * frequency * t) + 0.1 * np.sin(6 * math.pi * frequency * t)
    found = isf.fine_crossings(t, x)
    exact = np.arange(1, 14) / frequency
    assert found == pytest.approx(exact[:found.size], abs=2e-15)


def test_fine_crossings_refuse_garbage():
    with pytest.raises(measure.WaveformError):
        isf.fine_crossings([0, 1, 1, 2], [0, 1, 0, 1])


# the impulse code on an ideal lc oscillator

# ngspice must be on the path: without it this test fails, as CI installs it
def test_ideal_lc_gamma(tmp_path):
    body = (CASES / "ideal_lc.sp").read_text().splitlines() + [".option method=gear"]
    carrier = ("v(tank)", ("tank",))
    reference = isf.transient(tmp_path, "reference", body, [], 5e-9, pn.STEP_S, {"carrier": carrier})
    rising = isf.fine_crossings(reference["time"], reference["carrier"])
    frequency = measure.settled_frequency(reference["time"], reference["carrier"])
    amplitude = measure.settled_amplitude(reference["time"], reference["carrier"])
    times = phasenoise.impulse_times(rising[-1], 1 / frequency, 5e-9, 1e-9)
    sensitivity = isf.twins(tmp_path, "lc", body, [], "tank", times, 2e-15, times[-1] + 1e-9,
                            pn.STEP_S, carrier, frequency)
    # gamma = h q_max, with q_max the charge on the 260 ff capacitor at the peak
    gamma = sensitivity.rad_per_coulomb * 260e-15 * amplitude
    assert phasenoise.rms(gamma) == pytest.approx(1 / math.sqrt(2), rel=0.03)
    assert abs(np.mean(gamma)) < 0.05


# bench plumbing

def test_read_noise_and_refusals():
    text = "\n".join(["noise tank 0 1e-10", "noise tank 1 2e-10", "noise gate 0 3e-9", "other line"])
    values = pn.read_noise(text)
    assert values["tank"][1] == [pytest.approx(4e-20)]
    assert pn.single(values, "gate") == pytest.approx(9e-18)
    with pytest.raises(measure.WaveformError):
        pn.phase_mean(values, "tank")
    with pytest.raises(measure.WaveformError):
        pn.single(values, "vvar")
    with pytest.raises(measure.WaveformError):
        pn.read_noise("noise tank 0 nan-ish")


def test_en_switch_found_by_connection():
    devices = pn.en_switch_devices(CASES / "core_switch.spice")
    assert devices == ["x2", "x7"]
    with pytest.raises(measure.WaveformError):
        pn.en_switch_devices(CASES / "ideal_lc.sp")


# the model's estimate

def quiet_inputs(**changes):
    values = dict(tank=1e-6, low=1e-6, tail=1e-6, tail_current=1e-30, tail_gain=1e3, switch_current=1e-30,
                  switch_gain=1e3, kvtune=1e9, vtune=phasenoise.thermal_density(1e3, 358 - 273.15),
                  kgate=1e3, gate=2e-30, vvar=1e-30)
    values.update(changes)
    return model.NoiseInputs(**values)


def test_model_estimate_known_answer():
    # only the vtune source speaks, so the sum is its -110.0 dBc/Hz
    assert model.phase_noise(quiet_inputs()) == pytest.approx(-110.0, abs=0.1)
    terms = model.phase_noise_terms(quiet_inputs())
    assert max(terms, key=terms.get) == "vtune"


def test_model_estimate_splits_rb_from_vvar():
    gate, vvar = 5e-17, 1e-18
    terms = model.phase_noise_terms(quiet_inputs(kgate=1e9, gate=gate, vvar=vvar))
    assert terms["rb"] == pytest.approx(phasenoise.dbc(phasenoise.fm_term(1e9, gate - vvar, 1e6)))
    assert terms["vvar"] == pytest.approx(phasenoise.dbc(phasenoise.fm_term(1e9, vvar, 1e6)))
    with pytest.raises(measure.MeasurementError):
        model.phase_noise_terms(quiet_inputs(gate=1e-18, vvar=2e-18))


def test_each_low_frequency_current_takes_its_own_gain():
    # 40 pA/rtHz through -200 MHz/mA is -104.9 dBc/Hz, 10 pA/rtHz through -400 MHz/mA is -111.0
    tail, switch = (40e-12) ** 2, (10e-12) ** 2
    terms = model.phase_noise_terms(quiet_inputs(tail_current=tail, tail_gain=-200e9,
                                                 switch_current=switch, switch_gain=-400e9))
    assert terms["core_current"] == pytest.approx(-104.95, abs=0.01)
    assert terms["en_switch"] == pytest.approx(-110.97, abs=0.01)
    swapped = model.phase_noise_terms(quiet_inputs(tail_current=tail, tail_gain=-400e9,
                                                   switch_current=switch, switch_gain=-200e9))
    assert swapped["core_current"] == pytest.approx(-98.93, abs=0.01)
    assert swapped["en_switch"] == pytest.approx(-116.99, abs=0.01)


# steps and injections without ngspice

CORE = 1.2e-3
HOLD = 0.97
DFDI = -320e9
CORE_PER_HOLD = 3e-3
TD_SHARE = 0.68
SWITCH_SHARE = 0.91
TANK_GAIN = -130e9


class SteppedCircuit:
    """Stand-in for pn's step runs, with known shares of each injection and a known df/dI."""

    variant = "filter"

    def __init__(self, drift=None):
        self.drift = drift or {}
        self.runs = []

    def run(self, name, hold, stop=pn.SETTLE_STOP_S, itd=0.0, iswitch=0.0, itank=0.0):
        self.runs.append((name, hold, itd, iswitch, itank, stop))
        core = CORE + TD_SHARE * itd + SWITCH_SHARE * iswitch + CORE_PER_HOLD * (hold - HOLD) / 1e-3
        freq = 13.9e9 + DFDI * (core - CORE) + TANK_GAIN * itank
        rate = self.drift.get(name, 0.0) / pn.STEP_SPAN_S
        t = signals.ngspice_time(stop, 2e-12, seed=len(self.runs))
        return {"time": t, "carrier": signals.chirp(t, 0.8, freq=freq, rate=rate), "core": np.full_like(t, core)}


def test_injections_take_their_own_shares():
    circuit = SteppedCircuit()
    gain, share = pn.injection(circuit, "inject_td", HOLD, "itd", least_share=pn.TD_LEAST_SHARE)
    assert share == pytest.approx(TD_SHARE, rel=1e-6)
    assert gain == pytest.approx(DFDI * TD_SHARE, rel=1e-2)
    gain, share = pn.injection(circuit, "inject_switch", HOLD, "iswitch")
    assert share == pytest.approx(SWITCH_SHARE, rel=1e-6)
    assert gain == pytest.approx(DFDI * SWITCH_SHARE, rel=1e-2)
    gain, share = pn.injection(circuit, "inject_tank", HOLD, "itank")
    assert share == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(TANK_GAIN, rel=1e-2)
    assert [run[2] for run in circuit.runs[:2]] == [-pn.INJECTION_A, pn.INJECTION_A]
    assert {run[5] for run in circuit.runs} == {pn.STEP_STOP_S}


def test_hold_steps_of_both_signs_give_dfdi():
    circuit = SteppedCircuit()
    carrier, core = pn.step_pair(circuit, "hold", HOLD, pn.HOLD_STEP, "hold")
    assert core == pytest.approx(2 * CORE_PER_HOLD * pn.HOLD_STEP / 1e-3, rel=1e-6)
    assert carrier / core == pytest.approx(DFDI, rel=1e-2)
    assert [run[1] for run in circuit.runs] == [pytest.approx(HOLD - pn.HOLD_STEP), pytest.approx(HOLD + pn.HOLD_STEP)]


@pytest.mark.parametrize("run", ["hold_minus", "hold_plus"])
@pytest.mark.parametrize("drift", [2.5e6, -2.5e6])
def test_steps_refuse_a_drifting_carrier(run, drift):
    with pytest.raises(measure.NotOscillating, match="carrier moved"):
        pn.step_pair(SteppedCircuit(drift={run: drift}), "hold", HOLD, pn.HOLD_STEP, "hold")


def test_steps_accept_a_drift_inside_the_bound():
    circuit = SteppedCircuit(drift={"hold_minus": 1.2e6, "hold_plus": -1.2e6})
    carrier, _ = pn.step_pair(circuit, "hold", HOLD, pn.HOLD_STEP, "hold")
    assert carrier < 0


def test_an_injection_that_misses_the_core_is_refused():
    with pytest.raises(measure.WaveformError, match="reached the core"):
        pn.injection(SteppedCircuit(), "inject_tank", HOLD, "itank", least_share=pn.TD_LEAST_SHARE)


def test_common_mode_gain_of_the_mean_sensitivities():
    phases = phasenoise.uniform_phases()
    outp = -2e12 + 3e12 * np.cos(phases)
    outn = -1e12 - 3e12 * np.cos(phases)
    # a mean of -1.5 rad/pC is -1.5e12 rad/s per ampere, 238.7 MHz/mA
    assert pn.common_mode_gain(outp, outn) == pytest.approx(-1.5e12 / (2 * math.pi), rel=1e-9)
    assert pn.common_mode_gain(outn, outp) == pytest.approx(pn.common_mode_gain(outp, outn))
    with pytest.raises(measure.WaveformError):
        pn.common_mode_gain(outp, outn[:8])
    with pytest.raises(measure.WaveformError):
        pn.common_mode_gain(outp, np.full(16, np.nan))
