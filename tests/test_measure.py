import numpy as np
import pytest

from gaito import measure
from gaito.measure import MeasurementError, NotOscillating, WaveformError

import signals
from signals import CARRIER


@pytest.fixture(scope="module")
def settled():
    t = signals.ngspice_time(8e-9, 0.5e-12, seed=2)
    return t, signals.sine(t, 0.8, phase=0.3)


# frequency

def test_frequency_of_nonuniform_sine(settled):
    t, x = settled
    assert measure.frequency(t, x) == pytest.approx(CARRIER, rel=1e-4)


def test_frequency_of_coarsely_sampled_sine():
    t = signals.ngspice_time(6e-9, 6e-12, seed=3)
    x = signals.sine(t, 0.5, phase=1.1)
    assert measure.frequency(t, x) == pytest.approx(CARRIER, rel=1e-4)


def test_frequency_window_picks_its_own_tone():
    t = signals.ngspice_time(8e-9, 0.5e-12, seed=4)
    early = np.sin(2 * np.pi * 13e9 * t)
    late = np.sin(2 * np.pi * 15e9 * (t - 4e-9))
    x = np.where(t < 4e-9, early, late)
    assert measure.frequency(t, x, 0.2e-9, 3.8e-9) == pytest.approx(13e9, rel=1e-4)
    assert measure.frequency(t, x, 4.2e-9, 7.8e-9) == pytest.approx(15e9, rel=1e-4)


def test_crossings_fall_on_their_own_edges():
    t = signals.ngspice_time(1e-9, 0.5e-12, seed=5)
    x = signals.sine(t, 1.0)
    period = 1 / CARRIER
    rising = measure.crossings(t, x, edge="rising")
    falling = measure.crossings(t, x, edge="falling")
    assert rising[0] == pytest.approx(period, abs=1e-15)
    assert falling[0] == pytest.approx(period / 2, abs=1e-15)
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, period), abs=1e-15)


def test_crossings_at_a_level():
    t = signals.ngspice_time(0.2e-9, 0.5e-12, seed=6)
    x = signals.sine(t, 1.0)
    rising = measure.crossings(t, x, level=0.5)
    assert rising[0] == pytest.approx(1 / (12 * CARRIER), abs=1e-14)


def test_crossings_reject_an_unknown_edge(settled):
    with pytest.raises(ValueError):
        measure.crossings(*settled, edge="both")


# duty cycle

def square_ish(t, duty, amplitude=0.3):
    threshold = np.cos(np.pi * duty)
    return amplitude * np.tanh(5 * (np.sin(2 * np.pi * CARRIER * t) - threshold))


def test_duty_of_forty_percent_wave():
    t = signals.ngspice_time(4e-9, 0.5e-12, seed=7)
    x = square_ish(t, 0.4)
    assert measure.duty_cycle(t, x) == pytest.approx(0.40, abs=1e-3)
    assert measure.duty_cycle(t, -x) == pytest.approx(0.60, abs=1e-3)


def test_duty_of_sine_with_offset():
    t = signals.ngspice_time(4e-9, 0.5e-12, seed=8)
    x = signals.sine(t, 0.8) + 0.05
    expected = 0.5 + np.arcsin(0.05 / 0.8) / np.pi
    assert measure.duty_cycle(t, x) == pytest.approx(expected, abs=1e-4)


# envelope and settling

def test_envelope_of_sine_ignores_offset(settled):
    t, x = settled
    stamps, amplitudes = measure.envelope(t, x + 0.1)
    assert amplitudes == pytest.approx(np.full(amplitudes.size, 0.8), rel=1e-4)
    assert np.diff(stamps) == pytest.approx(np.full(stamps.size - 1, 1 / CARRIER), rel=1e-4)


def test_settled_amplitude_uses_last_three_ns():
    t = signals.ngspice_time(8e-9, 0.5e-12, seed=9)
    x = np.where(t < 4.5e-9, 0.5, 0.8) * signals.sine(t, 1.0)
    assert measure.settled_amplitude(t, x) == pytest.approx(0.8, rel=1e-3)
    assert measure.settled_amplitude(t, x, span=6e-9) < 0.75


def test_ripple_of_known_modulation():
    t = signals.ngspice_time(8e-9, 0.25e-12, seed=10)
    x = 0.8 * (1 + 0.01 * np.sin(2 * np.pi * 1e9 * t)) * np.sin(2 * np.pi * CARRIER * t)
    assert measure.ripple_pct(t, x) == pytest.approx(2.0, abs=0.05)


def test_ripple_of_clean_sine_is_small(settled):
    assert measure.ripple_pct(*settled) < 0.01


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_sign_follows_the_trend(sign):
    t = signals.ngspice_time(8e-9, 0.5e-12, seed=11)
    x = 0.8 * (1 + sign * 0.02 * (t - 5e-9) / 3e-9) * signals.sine(t, 1.0)
    drift = measure.settling(t, x).drift_pct
    assert drift == pytest.approx(sign * 2.0, abs=0.1)


@pytest.mark.parametrize("first,second", [(0.25, 0.35), (0.35, 0.25)])
def test_swing_is_the_mean_over_cycles(first, second):
    t = signals.ngspice_time(8e-9, 0.5e-12, seed=12)
    x = np.where(t < 6.5e-9, first, second) * signals.sine(t, 1.0) + 0.02
    assert measure.swing_pp(t, x) == pytest.approx(0.60, abs=0.01)


def test_swing_of_known_sine(settled):
    t, x = settled
    assert measure.swing_pp(t, x / 2) == pytest.approx(0.8, rel=1e-4)


# start-up

GROWTH = dict(enable=1e-9, tau=0.3e-9, initial=1e-4, final=0.8)


@pytest.fixture(scope="module")
def growing():
    t = signals.ngspice_time(10e-9, 0.5e-12, seed=13)
    return t, signals.growth_envelope(t, **GROWTH) * signals.sine(t, 1.0, phase=0.7)


def test_startup_of_growing_sine(growing):
    t, x = growing
    expected = signals.growth_crossing(level=0.72, **GROWTH) - GROWTH["enable"]
    startup = measure.startup_time(t, x, 1e-9, 0.8)
    assert startup == pytest.approx(expected, abs=10e-12)
    assert 2.8e-9 < startup < 3.0e-9


def test_startup_against_larger_reference(growing):
    t, x = growing
    expected = signals.growth_crossing(level=0.9 * 0.85, **GROWTH) - GROWTH["enable"]
    assert measure.startup_time(t, x, 1e-9, 0.85) == pytest.approx(expected, abs=10e-12)


def test_startup_counts_from_enable(growing):
    t, x = growing
    shifted = measure.startup_time(t, x, 0.5e-9, 0.8)
    assert shifted - measure.startup_time(t, x, 1e-9, 0.8) == pytest.approx(0.5e-9, abs=1e-15)


def test_startup_never_reached(growing):
    t, x = growing
    with pytest.raises(MeasurementError, match="never reaches"):
        measure.startup_time(t, x, 1e-9, 1.0)


def test_startup_already_reached_before_enable(settled):
    with pytest.raises(MeasurementError, match="before enable"):
        measure.startup_time(*settled, 2e-9, 0.8)


def test_startup_refuses_a_noise_floor_reference(growing):
    t, x = growing
    with pytest.raises(NotOscillating):
        measure.startup_time(t, x, 1e-9, 0.15)


# refusal

def test_steady_tank_passes(settled):
    result = measure.require_oscillation(*settled)
    assert result.amplitude == pytest.approx(0.8, rel=1e-4)
    assert measure.settled_frequency(*settled) == pytest.approx(CARRIER, rel=1e-4)


@pytest.fixture(scope="module")
def noise():
    t = signals.ngspice_time(20e-9, 0.5e-12, seed=14)
    return t, signals.narrowband_noise(t, 1e-4, seed=6)


def test_noise_floor_would_fool_a_bare_frequency(noise):
    assert measure.frequency(*noise) == pytest.approx(CARRIER, rel=0.01)


def test_noise_floor_is_refused(noise):
    t, x = noise
    with pytest.raises(NotOscillating):
        measure.require_oscillation(t, x)
    with pytest.raises(NotOscillating):
        measure.settled_frequency(t, x)
    floor = measure.settled_amplitude(t, x)
    with pytest.raises(NotOscillating):
        measure.startup_time(t, x, 1e-9, floor)


def test_white_noise_floor_is_refused_before_its_cycles_are_counted():
    t = signals.ngspice_time(5e-9, 0.5e-12, seed=24)
    x = np.random.default_rng(24).normal(0.0, 1e-4, t.size)
    with pytest.raises(NotOscillating, match="swings"):
        measure.require_oscillation(t, x)


def test_loud_noise_is_refused_as_unsteady():
    t = signals.ngspice_time(20e-9, 0.5e-12, seed=15)
    x = signals.narrowband_noise(t, 1.0, seed=6)
    assert measure.settled_amplitude(t, x) > 0.2
    with pytest.raises(NotOscillating, match="ripple"):
        measure.require_oscillation(t, x)


def test_ring_down_is_refused():
    t = signals.ngspice_time(10e-9, 0.5e-12, seed=16)
    x = np.exp(-t / 1e-9) * signals.sine(t, 1.0)
    with pytest.raises(NotOscillating):
        measure.require_oscillation(t, x)
    with pytest.raises(NotOscillating):
        measure.settled_frequency(t, x)


def test_loud_ring_down_is_refused_as_unsteady():
    t = signals.ngspice_time(4e-9, 0.5e-12, seed=17)
    x = 5 * np.exp(-t / 1e-9) * signals.sine(t, 1.0)
    assert measure.settled_amplitude(t, x) > 0.2
    with pytest.raises(NotOscillating, match="ripple"):
        measure.require_oscillation(t, x)


@pytest.mark.parametrize("amplitude,passes", [(0.19, False), (0.21, True)])
def test_amplitude_floor(amplitude, passes):
    t = signals.ngspice_time(5e-9, 0.5e-12, seed=18)
    x = signals.sine(t, amplitude)
    if passes:
        assert measure.require_oscillation(t, x).amplitude == pytest.approx(amplitude, rel=1e-3)
    else:
        with pytest.raises(NotOscillating, match="mV"):
            measure.require_oscillation(t, x)


@pytest.mark.parametrize("sign", [1, -1])
def test_slow_drift_is_refused(sign):
    t = signals.ngspice_time(8e-9, 0.5e-12, seed=19)
    x = 0.8 * (1 + sign * 0.02 * (t - 5e-9) / 3e-9) * signals.sine(t, 1.0)
    assert measure.ripple_pct(t, x) < 3.0
    with pytest.raises(NotOscillating, match="grows" if sign > 0 else "decays"):
        measure.require_oscillation(t, x)


def test_large_ripple_is_refused():
    t = signals.ngspice_time(8e-9, 0.5e-12, seed=20)
    x = 0.8 * (1 + 0.02 * np.sin(2 * np.pi * 1e9 * t)) * np.sin(2 * np.pi * CARRIER * t)
    with pytest.raises(NotOscillating, match="ripple"):
        measure.require_oscillation(t, x)


def test_flat_tank_is_refused():
    t = signals.ngspice_time(5e-9, 0.5e-12, seed=21)
    with pytest.raises(NotOscillating):
        measure.require_oscillation(t, np.zeros_like(t))


# band coverage

BANDS = [(13.00, 13.70), (13.55, 14.25), (14.10, 14.80), (14.60, 15.30)]


def test_coverage_of_four_bands():
    coverage = measure.band_coverage(BANDS)
    assert coverage.f_low_ghz == pytest.approx(13.00)
    assert coverage.f_high_ghz == pytest.approx(15.30)
    assert coverage.overlap_mhz == pytest.approx(150.0)


@pytest.mark.parametrize("bands", [
    [(13.00, 13.66), (13.60, 14.05), (13.95, 14.40), (14.25, 15.00)],
    [(13.00, 13.75), (13.60, 14.05), (13.95, 14.40), (14.34, 15.00)],
], ids=["small first", "small last"])
def test_coverage_picks_the_smallest_overlap(bands):
    assert measure.band_coverage(bands).overlap_mhz == pytest.approx(60.0)
    assert measure.band_coverage(bands[::-1]).overlap_mhz == pytest.approx(60.0)


def test_coverage_accepts_either_tuning_order():
    falling = [(high, low) for low, high in BANDS]
    mixed = [BANDS[0], falling[1], BANDS[2], falling[3]]
    for bands in (falling, mixed):
        assert measure.band_coverage(bands) == measure.band_coverage(BANDS)


def test_hole_inside_window_is_negative():
    bands = [(13.00, 13.70), (13.55, 14.00), (14.08, 14.80), (14.60, 15.30)]
    assert measure.band_coverage(bands).overlap_mhz == pytest.approx(-80.0)


def test_junction_outside_window_does_not_count():
    bands = [(12.50, 13.02), (13.00, 13.90), (13.70, 14.60), (14.40, 15.00)]
    assert measure.band_coverage(bands).overlap_mhz == pytest.approx(200.0)


def test_hole_outside_window_does_not_count():
    bands = [(12.00, 12.90), (13.00, 13.90), (13.70, 14.60), (14.70, 15.30)]
    assert measure.band_coverage(bands).overlap_mhz == pytest.approx(200.0)


def test_single_band_over_window_gives_its_margin():
    bands = [(12.00, 12.80), (12.70, 13.50), (13.40, 14.70), (14.80, 15.50)]
    assert measure.band_coverage(bands).overlap_mhz == pytest.approx(200.0)
    bands[2] = (13.45, 14.55)
    assert measure.band_coverage(bands).overlap_mhz == pytest.approx(150.0)


def test_band_ending_inside_window_shows_in_f_high():
    bands = [(12.00, 12.60), (12.50, 13.10), (13.00, 13.60), (13.50, 14.20)]
    coverage = measure.band_coverage(bands)
    assert coverage.f_high_ghz == pytest.approx(14.20)
    assert coverage.overlap_mhz == pytest.approx(100.0)


def test_window_without_any_band_is_negative():
    bands = [(11.00, 11.60), (11.50, 12.10), (12.00, 12.60), (12.50, 13.10)]
    assert measure.band_coverage(bands).overlap_mhz == pytest.approx(-1300.0)


def test_nested_band_makes_no_false_hole():
    bands = [(13.00, 14.30), (13.50, 13.80), (14.20, 14.90), (14.80, 15.40)]
    assert measure.band_coverage(bands).overlap_mhz == pytest.approx(100.0)


@pytest.mark.parametrize("bands", [
    None,
    [],
    BANDS[:3],
    BANDS + [(15.2, 15.9)],
    [(13.0, float("nan"))] + BANDS[1:],
    [(13.0e9, 13.7e9)] + BANDS[1:],
    [(13.0, -13.7)] + BANDS[1:],
    [(13.0,)] + BANDS[1:],
    [("13.0", "fast")] + BANDS[1:],
])
def test_coverage_rejects_bad_bands(bands):
    with pytest.raises(WaveformError):
        measure.band_coverage(bands)


# pushing

def test_pushing_known_magnitude():
    low, high = (1.17, 14.000e9), (1.20, 14.003e9)
    assert measure.pushing_mhz_per_v(low, high) == pytest.approx(100.0)
    assert measure.pushing_mhz_per_v(high, low) == pytest.approx(100.0)


def test_pushing_is_a_magnitude_for_falling_frequency():
    low, high = (1.23, 14.0042e9), (1.26, 14.000e9)
    assert measure.pushing_mhz_per_v(low, high) == pytest.approx(140.0)
    assert measure.pushing_mhz_per_v(high, low) == pytest.approx(140.0)


@pytest.mark.parametrize("first,second", [
    ((1.2, 14e9), (1.2, 14.1e9)),
    ((1.17, 14.0), (1.2, 14.003)),
    ((1.17, float("nan")), (1.2, 14e9)),
    (None, (1.2, 14e9)),
    ((1.17,), (1.2, 14e9)),
    (("1.17", "x"), (1.2, 14e9)),
    ((-1.17, 14e9), (1.2, 14e9)),
])
def test_pushing_rejects_bad_points(first, second):
    with pytest.raises(WaveformError):
        measure.pushing_mhz_per_v(first, second)


# bad input

def good():
    t = signals.ngspice_time(5e-9, 0.5e-12, seed=22)
    return t, signals.sine(t, 0.8)


def with_nan(where):
    t, x = good()
    if where == "time":
        t = t.copy()
        t[100] = np.nan
    else:
        x = x.copy()
        x[100] = np.nan
    return t, x


def reversed_step():
    t, x = good()
    t = t.copy()
    t[50], t[51] = t[51], t[50]
    return t, x


def repeated_time():
    t, x = good()
    t = t.copy()
    t[51] = t[50]
    return t, x


def short():
    t, x = good()
    return t[:3], x[:3]


def short_record():
    t, x = good()
    keep = t < 2e-9
    return t[keep], x[keep]


def mismatched():
    t, x = good()
    return t, x[:-1]


BAD = {
    "missing time": lambda: (None, good()[1]),
    "missing signal": lambda: (good()[0], None),
    "empty": lambda: ([], []),
    "nan time": lambda: with_nan("time"),
    "nan signal": lambda: with_nan("signal"),
    "infinite": lambda: (good()[0], np.full(good()[0].size, np.inf)),
    "reversed step": reversed_step,
    "repeated time": repeated_time,
    "three samples": short,
    "shorter than window": short_record,
    "mismatched lengths": mismatched,
    "garbled": lambda: (["0", "1e-12", "2e-12", "x"], ["0", "1", "0", "-1"]),
    "two-dimensional": lambda: (np.zeros((10, 2)), np.zeros((10, 2))),
    "scalar": lambda: (1.0, 2.0),
}

FUNCTIONS = {
    "crossings": lambda t, x: measure.crossings(t, x),
    "frequency": lambda t, x: measure.frequency(t, x),
    "duty_cycle": lambda t, x: measure.duty_cycle(t, x),
    "envelope": lambda t, x: measure.envelope(t, x),
    "settled_amplitude": lambda t, x: measure.settled_amplitude(t, x),
    "ripple_pct": lambda t, x: measure.ripple_pct(t, x),
    "swing_pp": lambda t, x: measure.swing_pp(t, x),
    "require_oscillation": lambda t, x: measure.require_oscillation(t, x),
    "settled_frequency": lambda t, x: measure.settled_frequency(t, x),
    "startup_time": lambda t, x: measure.startup_time(t, x, 1e-10, 0.8),
}

WINDOWLESS = {"crossings", "frequency", "duty_cycle", "envelope", "startup_time"}

BAD_PAIRS = [(function, case) for function in FUNCTIONS for case in BAD
             if not (case == "shorter than window" and function in WINDOWLESS)]


@pytest.mark.parametrize("function,case", BAD_PAIRS)
def test_bad_input_is_rejected(function, case):
    t, x = BAD[case]()
    with pytest.raises(WaveformError):
        FUNCTIONS[function](t, x)


@pytest.mark.parametrize("start,stop", [
    (-1e-9, 2e-9), (2e-9, 1e-9), (1e-9, 9e-9), (float("nan"), 2e-9),
])
def test_window_outside_record_is_rejected(start, stop):
    t, x = good()
    with pytest.raises(WaveformError):
        measure.frequency(t, x, start, stop)


def test_window_without_whole_cycle_is_refused():
    t, x = good()
    with pytest.raises(NotOscillating):
        measure.frequency(t, x, 1e-9, 1.05e-9)


def test_too_coarse_sampling_is_rejected():
    t = signals.ngspice_time(6e-9, 20e-12, seed=23)
    with pytest.raises(WaveformError, match="samples"):
        measure.settled_amplitude(t, signals.sine(t, 0.8, phase=0.4))


def test_startup_rejects_enable_outside_record(growing):
    t, x = growing
    for enable in (-1e-9, 11e-9, float("nan")):
        with pytest.raises(WaveformError):
            measure.startup_time(t, x, enable, 0.8)


# carrier drift

def drifting(drift_hz, span=3e-9, stop=10e-9, seed=25):
    # a linear chirp moves its window mean by rate times the 3 ns between window centres
    t = signals.ngspice_time(stop, 0.5e-12, seed=seed)
    return t, signals.chirp(t, 0.8, rate=drift_hz / span, phase=0.2)


@pytest.mark.parametrize("drift", [1.2e6, -1.2e6, 2.5e6, -2.5e6])
def test_carrier_drift_known_answer(drift):
    assert measure.carrier_drift(*drifting(drift)) == pytest.approx(drift, abs=0.1e6)


@pytest.mark.parametrize("drift", [1.2e6, -1.2e6])
def test_small_carrier_drift_passes(drift):
    t, x = drifting(drift)
    expected = CARRIER + drift / 3e-9 * 8.5e-9
    assert measure.steady_carrier(t, x) == pytest.approx(expected, abs=0.1e6)


@pytest.mark.parametrize("drift", [2.5e6, -2.5e6])
def test_large_carrier_drift_is_refused(drift):
    t, x = drifting(drift)
    assert measure.require_oscillation(t, x).amplitude == pytest.approx(0.8, rel=1e-3)
    assert measure.settled_frequency(t, x) > 0
    with pytest.raises(NotOscillating, match="carrier moved"):
        measure.steady_carrier(t, x)


def test_drift_bound_is_fixed_in_hz():
    t, x = drifting(1.5e6)
    measure.steady_carrier(t, x)
    with pytest.raises(NotOscillating):
        measure.steady_carrier(t, x, max_drift_hz=1.0e6)


def test_steady_carrier_still_refuses_a_dead_tank(noise):
    with pytest.raises(NotOscillating):
        measure.steady_carrier(*noise)


def test_drift_needs_two_windows():
    t, x = drifting(0.0, stop=5e-9)
    with pytest.raises(WaveformError):
        measure.carrier_drift(t, x)
    with pytest.raises(WaveformError):
        measure.steady_carrier(t, x)


# cycle mean

def rippled(mean=8.0e-3, ripple=40e-3, stop=8e-9, seed=26):
    t = signals.ngspice_time(stop, 0.5e-12, seed=seed)
    tank = signals.sine(t, 0.8, freq=14.37e9, phase=0.5)
    second = ripple * np.cos(2 * 2 * np.pi * 14.37e9 * t + 0.5)
    return t, tank, mean + second


def test_cycle_mean_removes_the_carrier_ripple():
    t, tank, coil = rippled()
    window = t >= t[-1] - 3e-9
    assert abs(np.mean(coil[window]) - 8.0e-3) > 0.05e-3
    assert measure.cycle_mean(t, tank, coil) == pytest.approx(8.0e-3, abs=2e-6)


def test_cycle_mean_follows_the_signal():
    t, tank, coil = rippled(mean=-3e-3)
    assert measure.cycle_mean(t, tank, coil) == pytest.approx(-3e-3, abs=2e-6)
    assert measure.cycle_mean(t, tank, 2 * coil) == pytest.approx(-6e-3, abs=4e-6)


@pytest.mark.parametrize("spoil", ["nan", "length", "dead tank", "short"])
def test_cycle_mean_rejects_bad_input(spoil):
    t, tank, coil = rippled()
    error = WaveformError
    if spoil == "nan":
        coil[-100] = np.nan
    elif spoil == "length":
        coil = coil[:-1]
    elif spoil == "dead tank":
        tank = np.zeros_like(tank)
        error = NotOscillating
    else:
        keep = t < 2e-9
        t, tank, coil = t[keep], tank[keep], coil[keep]
    with pytest.raises(error):
        measure.cycle_mean(t, tank, coil)


# core current and df/di

def test_current_change_known_answer():
    assert measure.current_change_pct_per_v((1.14, 1.000e-3), (1.20, 1.006e-3)) == \
        pytest.approx(10.0)
    assert measure.current_change_pct_per_v((1.26, 1.000e-3), (1.20, 1.006e-3)) == \
        pytest.approx(10.0)


def test_current_change_is_taken_from_the_first_point():
    assert measure.current_change_pct_per_v((1.20, 1.006e-3), (1.14, 1.000e-3)) == \
        pytest.approx(0.006 / 1.006 / 0.06 * 100)
    assert measure.current_change_pct_per_v((1.14, 1.000e-3), (1.20, 0.994e-3)) == \
        pytest.approx(10.0)


@pytest.mark.parametrize("first,second", [
    ((1.14, 1e-3), (1.14, 1.1e-3)),
    ((1.14, 1.0), (1.2, 1.1)),
    ((1.14, 0.0), (1.2, 1e-3)),
    ((1.14, -1e-3), (1.2, 1e-3)),
    ((1.14, float("nan")), (1.2, 1e-3)),
    ((1.14,), (1.2, 1e-3)),
    (None, (1.2, 1e-3)),
    (("1.14", "x"), (1.2, 1e-3)),
    ((1.14, 1e-3, 0.0), (1.2, 1e-3)),
])
def test_current_change_rejects_bad_points(first, second):
    with pytest.raises(WaveformError):
        measure.current_change_pct_per_v(first, second)


def test_dfdi_known_answer_and_sign():
    low, high = (1.00e-3, 14.000e9), (1.03e-3, 13.980e9)
    assert measure.dfdi_mhz_per_ma(low, high) == pytest.approx(-666.67, abs=0.01)
    assert measure.dfdi_mhz_per_ma(high, low) == pytest.approx(-666.67, abs=0.01)
    assert measure.dfdi_mhz_per_ma(low, (1.03e-3, 14.009e9)) == pytest.approx(300.0)


@pytest.mark.parametrize("first,second", [
    ((1e-3, 14e9), (1e-3, 14.1e9)),
    ((1.0, 14e9), (1.03, 13.98e9)),
    ((1e-3, 14.0), (1.03e-3, 13.98)),
    ((1e-3, float("inf")), (1.03e-3, 14e9)),
    ((0.0, 14e9), (1.03e-3, 14e9)),
    ((1e-3,), (1.03e-3, 14e9)),
    (None, (1.03e-3, 14e9)),
])
def test_dfdi_rejects_bad_points(first, second):
    with pytest.raises(WaveformError):
        measure.dfdi_mhz_per_ma(first, second)


# settling

TAU = 80e-6


def exponential(rising, tau=TAU, stop=1e-3):
    t = np.linspace(0, stop, 200001)
    shape = np.exp(-t / tau)
    return t, (1 - shape if rising else 0.5 + shape)


def settle_answer(tolerance, tau=TAU, stop=1e-3):
    return -tau * np.log(tolerance + np.exp(-stop / tau))


@pytest.mark.parametrize("rising", [True, False])
def test_settle_time_of_exponential(rising):
    t, x = exponential(rising)
    assert measure.settle_time(t, x, 1e-3) == pytest.approx(settle_answer(1e-3), rel=1e-4)


def test_settle_time_follows_the_time_constant():
    t, x = exponential(True, tau=2 * TAU, stop=2e-3)
    got = measure.settle_time(t, x, 1e-3)
    assert got == pytest.approx(settle_answer(1e-3, tau=2 * TAU, stop=2e-3), rel=1e-4)
    assert 1.05e-3 < got < 1.15e-3


def test_settle_time_of_a_flat_record_is_its_start():
    t = np.linspace(1e-6, 1e-3, 101)
    assert measure.settle_time(t, np.full(t.size, 0.7) + 1e-4 * np.sin(t * 1e5), 1e-3) == 1e-6


def test_settle_time_sees_a_late_excursion():
    t, x = exponential(True)
    x = x.copy()
    x[(t > 0.8e-3) & (t < 0.81e-3)] += 5e-3
    assert 0.81e-3 - 1e-8 <= measure.settle_time(t, x, 1e-3) <= 0.81e-3


@pytest.mark.parametrize("tolerance", [0, -1e-3, float("nan"), "x"])
def test_settle_time_rejects_a_bad_tolerance(tolerance):
    with pytest.raises(WaveformError):
        measure.settle_time(*exponential(True), tolerance)


def test_settle_time_rejects_garbled_records():
    t, x = exponential(True)
    with pytest.raises(WaveformError):
        measure.settle_time(t, x[:-1], 1e-3)
    x = x.copy()
    x[5] = np.nan
    with pytest.raises(WaveformError):
        measure.settle_time(t, x, 1e-3)


def test_largest_step_counts_from_start():
    t = np.array([0, 1, 2, 4, 5, 5.5]) * 1e-12
    assert measure.largest_step(t, 2.5e-12) == pytest.approx(2e-12)
    assert measure.largest_step(t, 4e-12) == pytest.approx(1e-12)
    assert measure.largest_step(t, 0) == pytest.approx(2e-12)


def test_largest_step_rejects_a_start_outside_the_record():
    t = np.array([0, 1, 2, 4]) * 1e-12
    with pytest.raises(WaveformError):
        measure.largest_step(t, 5e-12)
    with pytest.raises(WaveformError):
        measure.largest_step(t, -1e-12)
