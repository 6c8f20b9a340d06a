"""Phase noise from an impulse sensitivity function and noise densities.

The impulse sensitivity h of a node is the settled phase shift per unit of
charge injected into it, in rad/C, a function of the phase x of the carrier
at which the charge arrives. Hajimiri and Lee's normalised function is
Gamma = h * q_max. A white, cyclostationary noise current of one-sided density
S(x) into the node gives

    L(fm) = mean_x[h(x)^2 S(x)] / (2 (2 pi fm)^2)

and a noise voltage of one-sided density S at the offset, acting through a
tuning gain K in Hz per volt (or Hz per ampere),

    L(fm) = K^2 S / (2 fm^2).

Both are single-sideband, in dBc/Hz.
"""

import math

import numpy as np

from gaito.measure import MeasurementError, NotOscillating, WaveformError

BOLTZMANN = 1.380649e-23
PHASES = 16

# crossings averaged for each settled phase, and the least time after an impulse before they count
SETTLED_CROSSINGS = 3
MIN_SETTLE_S = 0.5e-9
# largest change over the averaged crossings, as a share of the largest shift, before a run is refused
MAX_SETTLE_SHARE = 0.05


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise WaveformError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise WaveformError(f"{name} must be positive and finite, not {value!r}")
    return value


def dbc(linear):
    """10 log10 of a positive single-sideband ratio."""
    return 10 * math.log10(_positive(linear, "phase-noise ratio"))


def fm_term(gain, density, offset_hz):
    """K^2 S / (2 fm^2): a noise density at the offset through a tuning gain."""
    try:
        gain = float(gain)
    except (TypeError, ValueError):
        raise WaveformError(f"gain is not a number: {gain!r}") from None
    if not math.isfinite(gain):
        raise WaveformError("gain is not finite")
    density = _positive(density, "noise density")
    offset_hz = _positive(offset_hz, "offset")
    return gain ** 2 * density / (2 * offset_hz ** 2)


def isf_term(weighted_density, offset_hz):
    """mean[h^2 S] / (2 wm^2), with the cycle mean of h^2 S in (rad/s)^2/Hz."""
    weighted_density = _positive(weighted_density, "weighted noise density")
    offset_hz = _positive(offset_hz, "offset")
    return weighted_density / (2 * (2 * math.pi * offset_hz) ** 2)


def total_dbc(terms_dbc):
    """Power sum of terms given in dBc/Hz."""
    values = [float(value) for value in terms_dbc]
    if not values or not all(math.isfinite(value) for value in values):
        raise WaveformError(f"terms {terms_dbc!r} are empty or not finite")
    return 10 * math.log10(sum(10 ** (value / 10) for value in values))


def thermal_density(resistance, temp_c):
    """4kTR in V^2/Hz."""
    return 4 * BOLTZMANN * (float(temp_c) + 273.15) * _positive(resistance, "resistance")


# impulse times

def impulse_times(first_crossing, period, start, gap, count=PHASES):
    """Times of count impulses, each gap after the last and 1/count of a cycle later in phase.

    first_crossing is a rising zero crossing of the steady carrier, period its
    period; the first impulse falls on the first crossing at or after start.
    """
    period = _positive(period, "period")
    gap = _positive(gap, "gap")
    cycles = max(1, round(gap / period))
    first = first_crossing + math.ceil((start - first_crossing) / period) * period
    return [first + k * (cycles * period + period / count) for k in range(count)]


# settled phase shifts of a twin pair

def phase_shifts(plus, minus, times, frequency):
    """Phase of each impulse and the settled phase shift that it caused.

    plus and minus are the rising zero crossings of the run with positive
    charge and of its twin with negative charge; times are the impulse
    centres. The shift is half the difference between the twins, so even-order
    terms and the simulator's own drift cancel. Returns (phases in rad, shifts
    in rad for the positive charge).
    """
    frequency = _positive(frequency, "frequency")
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    times = np.asarray(times, dtype=float)
    if plus.ndim != 1 or minus.ndim != 1 or times.ndim != 1 or times.size < 2:
        raise WaveformError("crossings and impulse times must be one-dimensional, with two impulses or more")
    if (np.diff(times) <= 0).any():
        raise WaveformError("impulse times must increase")
    count = min(plus.size, minus.size)
    plus, minus = plus[:count], minus[:count]
    period = 1 / frequency
    if count < 2 or (np.abs(plus - minus) > period / 4).any():
        raise NotOscillating("the twin runs do not keep matching zero crossings")

    middle = (plus + minus) / 2
    half = -math.pi * frequency * (plus - minus)
    ends = [*times[1:], middle[-1] + period / 2]

    def settled(stop, after):
        window = np.flatnonzero((middle < stop) & (middle > after))[-SETTLED_CROSSINGS:]
        if window.size < SETTLED_CROSSINGS:
            raise WaveformError(
                f"fewer than {SETTLED_CROSSINGS} settled crossings before {stop * 1e9:.4g} ns")
        return half[window]

    before = settled(times[0], middle[0])
    levels = [float(np.mean(before))]
    spreads = []
    phases = []
    for time, stop in zip(times, ends):
        window = settled(stop, time + MIN_SETTLE_S)
        levels.append(float(np.mean(window)))
        spreads.append(float(np.ptp(window)))
        last = np.flatnonzero(middle <= time)
        if last.size == 0 or last[-1] + 1 >= middle.size:
            raise WaveformError(f"impulse at {time * 1e9:.4g} ns is not inside the record")
        start, following = middle[last[-1]], middle[last[-1] + 1]
        phases.append(2 * math.pi * (time - start) / (following - start))
    shifts = np.diff(levels)
    largest = float(np.max(np.abs(shifts)))
    if largest == 0:
        raise NotOscillating("no impulse moved the phase")
    if max(spreads) > MAX_SETTLE_SHARE * largest:
        raise WaveformError(
            f"the phase had not settled before the next impulse ({max(spreads):.3g} rad "
            f"against a largest shift of {largest:.3g} rad)")
    return np.array(phases), shifts


# periodic fit

def fourier_fit(phases, values, harmonics=None):
    """Least-squares Fourier coefficients (a0, a1, b1, ...) of samples of a periodic function."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise WaveformError("phases and values must be one-dimensional and of equal length")
    if harmonics is None:
        harmonics = (phases.size - 1) // 2
    if phases.size < 2 * harmonics + 1:
        raise WaveformError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    matrix = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def fourier_eval(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    result = np.full_like(phases, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * n - 1] * np.cos(n * phases) + coefficients[2 * n] * np.sin(n * phases)
    return result


def uniform_phases(count=PHASES):
    return 2 * math.pi * np.arange(count) / count


def rms(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean(values ** 2)))
