import math
from pathlib import Path

import numpy as np
import pytest

from gaito import isf, measure, model, phasenoise, pn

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
    values = dict(tank=1e-6, low=1e-6, tail=1e-6, dfdi=1e3, tail_current=1e-30, kvtune=1e9,
                  vtune=phasenoise.thermal_density(1e3, 358 - 273.15), kgate=1e3, gate=2e-30, vvar=1e-30)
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
