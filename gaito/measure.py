"""Measurements on sampled waveforms of the Gaito benches.

Times are in seconds and voltages in volts. Time steps may be non-uniform, as
ngspice writes them, but must strictly increase. Every function raises instead
of returning a zero or NaN figure.
"""

import math
import sys
from contextlib import contextmanager
from dataclasses import dataclass

import numpy as np

SETTLE_SPAN = 3e-9
MIN_AMPLITUDE = 0.2
MAX_RIPPLE_PCT = 3.0
MAX_DRIFT_PCT = 1.0
MAX_CARRIER_DRIFT_HZ = 1.8e6
HOLD_TOLERANCE = 0.05e-3
# the mean tail voltage moves about 0.55 V per volt of hold (0.51 to 0.62 at the four corners,
# push_settle runs on the extracted core), so the first step is a Newton step with this slope
HOLD_MAP_SLOPE = 0.55
STARTUP_FRACTION = 0.9
BAND_WINDOW_GHZ = (13.6, 14.4)
BAND_COUNT = 4
# band code and vtune (V) of the nominal setting, at which function_tt is judged; the defaults
# of the whole-circuit fixture
NOMINAL_SETTING = (2, 0.6)

MIN_SAMPLES = 4
MIN_SAMPLES_PER_CYCLE = 5
MIN_SETTLED_CYCLES = 3


class MeasurementError(Exception):
    """A figure could not be measured."""


class WaveformError(MeasurementError, ValueError):
    """The input is missing, malformed or too short."""


class NotOscillating(MeasurementError):
    """The tank holds no steady oscillation, so no figure may be reported."""


# exit codes of the post scripts and command benches
EXIT_INPUT = 2
EXIT_REFUSED = 3


@contextmanager
def blame(name):
    """Prefix a measurement error raised inside with name (a run or a file)."""
    try:
        yield
    except MeasurementError as error:
        raise type(error)(f"{name}: {error}") from None


def report(prog, compute, form="{:.7g}"):
    """Print the figures of compute() as name = value lines and return the exit code.

    Nothing is printed unless every figure was measured: a refusal exits
    EXIT_REFUSED, any other measurement error or a figure that is not finite
    exits EXIT_INPUT, each with its reason on stderr.
    """
    try:
        figures = compute()
    except NotOscillating as error:
        print(f"{prog}: refused, {error}", file=sys.stderr)
        return EXIT_REFUSED
    except MeasurementError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return EXIT_INPUT
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"{prog}: {name} is not finite", file=sys.stderr)
            return EXIT_INPUT
    for name, value in figures.items():
        print(f"{name} = {value if isinstance(value, str) else form.format(value)}")
    return 0


@dataclass(frozen=True)
class Settling:
    """Envelope statistics over the final window (amplitude in V peak)."""

    amplitude: float
    ripple_pct: float
    drift_pct: float
    cycles: int


@dataclass(frozen=True)
class Coverage:
    f_low_ghz: float
    f_high_ghz: float
    overlap_mhz: float


# input checks

def waveform(t, x, min_samples=MIN_SAMPLES):
    """Return t and x as float arrays, or raise WaveformError."""
    if t is None or x is None:
        raise WaveformError("waveform is missing")
    try:
        t = np.asarray(t, dtype=float)
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as error:
        raise WaveformError(f"waveform is not numeric ({error})") from None
    if t.ndim != 1 or x.ndim != 1:
        raise WaveformError("time and signal must be one-dimensional")
    if t.size != x.size:
        raise WaveformError(f"time has {t.size} samples but the signal has {x.size}")
    if t.size < min_samples:
        raise WaveformError(f"{t.size} samples, at least {min_samples} are needed")

    bad = ~(np.isfinite(t) & np.isfinite(x))
    if bad.any():
        raise WaveformError(f"non-finite value at sample {np.flatnonzero(bad)[0]}")
    steps = np.diff(t)
    if (steps <= 0).any():
        index = np.flatnonzero(steps <= 0)[0]
        raise WaveformError(f"time does not increase after sample {index} (t = {t[index]:.9g} s)")
    return t, x


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise WaveformError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(value):
        raise WaveformError(f"{name} is not finite")
    return value


def _interval(t, start, stop):
    start = t[0] if start is None else _number(start, "window start")
    stop = t[-1] if stop is None else _number(stop, "window stop")
    if not t[0] <= start < stop <= t[-1]:
        raise WaveformError(
            f"window {start:.9g} to {stop:.9g} s is not inside the record "
            f"{t[0]:.9g} to {t[-1]:.9g} s")
    return start, stop


def _final(t, span):
    span = _number(span, "window span")
    if span <= 0:
        raise WaveformError("window span must be positive")
    if span > t[-1] - t[0]:
        raise WaveformError(
            f"record of {(t[-1] - t[0]) * 1e9:.4g} ns is shorter than the "
            f"{span * 1e9:.4g} ns window")
    return t[-1] - span, t[-1]


# crossings and cycles

def _crossings(t, x, level, rising):
    high = x >= level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    x0, x1 = x[index], x[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - x0) / (x1 - x0) * (t1 - t0)


def crossings(t, x, level=0.0, edge="rising"):
    """Times where x crosses level, linearly interpolated between samples."""
    t, x = waveform(t, x)
    level = _number(level, "level")
    if edge not in ("rising", "falling"):
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    return _crossings(t, x, level, edge == "rising")


def _cycles(t, x, start, stop):
    rising = _crossings(t, x, 0.0, True)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise NotOscillating(
            f"no whole cycle between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return rising


def frequency(t, x, start=None, stop=None):
    """Mean frequency in Hz over the whole cycles between start and stop."""
    t, x = waveform(t, x)
    rising = _cycles(t, x, *_interval(t, start, stop))
    return (rising.size - 1) / (rising[-1] - rising[0])


def duty_cycle(t, x, start=None, stop=None):
    """Mean fraction of each whole cycle in which x is positive."""
    t, x = waveform(t, x)
    rising = _cycles(t, x, *_interval(t, start, stop))
    falling = _crossings(t, x, 0.0, False)

    # levels alternate, so exactly one falling edge lies inside each cycle
    index = np.searchsorted(falling, rising[:-1], side="right")
    if index[-1] >= falling.size or (falling[index] >= rising[1:]).any():
        raise WaveformError("a cycle has no falling crossing")
    high = falling[index] - rising[:-1]
    return float(np.mean(high / np.diff(rising)))


# envelope

def _vertex(t, x, index):
    # parabola through the extreme sample and its neighbours, for non-uniform steps
    if index == 0 or index == t.size - 1:
        return x[index]
    h0 = t[index - 1] - t[index]
    h2 = t[index + 1] - t[index]
    d0 = x[index - 1] - x[index]
    d2 = x[index + 1] - x[index]
    det = h0 * h2 * (h0 - h2)
    a = (d0 * h2 - d2 * h0) / det
    b = (d2 * h0 * h0 - d0 * h2 * h2) / det
    if a == 0:
        return x[index]
    return x[index] - b * b / (4 * a)


def _envelope(t, x, rising):
    first = np.searchsorted(t, rising[:-1], side="right")
    last = np.searchsorted(t, rising[1:], side="left")
    amplitudes = np.zeros(rising.size - 1)
    for cycle, (lo, hi) in enumerate(zip(first, last)):
        if hi <= lo:
            continue
        segment = x[lo:hi]
        top = max(_vertex(t, x, lo + int(np.argmax(segment))), 0.0)
        bottom = min(_vertex(t, x, lo + int(np.argmin(segment))), 0.0)
        amplitudes[cycle] = (top - bottom) / 2
    stamps = (rising[:-1] + rising[1:]) / 2
    return stamps, amplitudes, last - first


def envelope(t, x, start=None, stop=None):
    """Half of max minus min in each whole cycle, stamped at the cycle's middle.

    Returns the stamps (s) and amplitudes (V peak) of the cycles between
    rising zero crossings inside start and stop.
    """
    t, x = waveform(t, x)
    rising = _cycles(t, x, *_interval(t, start, stop))
    stamps, amplitudes, _ = _envelope(t, x, rising)
    return stamps, amplitudes


def _settling(t, x, span):
    start, stop = _final(t, span)
    rising = _cycles(t, x, start, stop)
    stamps, amplitudes, counts = _envelope(t, x, rising)
    if stamps.size < MIN_SETTLED_CYCLES:
        raise NotOscillating(
            f"only {stamps.size} whole cycles in the final {span * 1e9:.4g} ns")
    if counts.min() < MIN_SAMPLES_PER_CYCLE:
        raise WaveformError(
            f"a cycle in the final window holds {counts.min()} samples, "
            f"at least {MIN_SAMPLES_PER_CYCLE} are needed")

    mean = float(np.mean(amplitudes))
    if mean <= 0:
        raise NotOscillating("the envelope is zero in the final window")
    ripple = float(np.ptp(amplitudes)) / mean * 100
    centred = stamps - stamps.mean()
    slope = np.dot(centred, amplitudes - mean) / np.dot(centred, centred)
    drift = float(slope * (stop - start)) / mean * 100
    return Settling(mean, ripple, drift, int(stamps.size))


def settling(t, x, span=SETTLE_SPAN):
    """Envelope statistics over the last span seconds, without any refusal.

    drift_pct is the change of a straight line fitted to the envelope across
    the window, in % of its mean (positive when growing).
    """
    t, x = waveform(t, x)
    return _settling(t, x, span)


def settled_amplitude(t, x, span=SETTLE_SPAN):
    """Mean envelope (V peak) over the last span seconds."""
    return settling(t, x, span).amplitude


def ripple_pct(t, x, span=SETTLE_SPAN):
    """Peak-to-peak change of the envelope over the last span seconds, in % of its mean."""
    return settling(t, x, span).ripple_pct


def swing_pp(t, x, span=SETTLE_SPAN):
    """Mean over the cycles of the last span seconds of max minus min (V)."""
    return 2 * settling(t, x, span).amplitude


# refusal

def require_oscillation(t, x, span=SETTLE_SPAN, min_amplitude=MIN_AMPLITUDE,
                        max_ripple_pct=MAX_RIPPLE_PCT, max_drift_pct=MAX_DRIFT_PCT):
    """Return the settling of the tank x, or raise NotOscillating.

    The settled amplitude (half of peak-to-peak) must be above min_amplitude,
    the ripple below max_ripple_pct and the drift below max_drift_pct in
    magnitude, all over the last span seconds.
    """
    t, x = waveform(t, x)
    start, _ = _final(t, span)

    # check the raw swing first, because white noise crosses zero too often to be cut into cycles
    tail = x[t >= start]
    half = float(np.ptp(tail)) / 2
    if half <= min_amplitude:
        raise NotOscillating(
            f"tank swings {half * 1e3:.4g} mV peak in the final {span * 1e9:.4g} ns, "
            f"not above {min_amplitude * 1e3:.4g} mV")

    settled = _settling(t, x, span)
    if settled.amplitude <= min_amplitude:
        raise NotOscillating(
            f"settled tank amplitude {settled.amplitude * 1e3:.4g} mV is not above "
            f"{min_amplitude * 1e3:.4g} mV")
    if settled.ripple_pct >= max_ripple_pct:
        raise NotOscillating(
            f"envelope ripple {settled.ripple_pct:.3g}% is not below {max_ripple_pct:.3g}%")
    if abs(settled.drift_pct) >= max_drift_pct:
        trend = "grows" if settled.drift_pct > 0 else "decays"
        raise NotOscillating(
            f"envelope {trend} by {abs(settled.drift_pct):.3g}% across the final "
            f"{span * 1e9:.4g} ns, the bound is {max_drift_pct:.3g}%")
    return settled


def settled_frequency(t, x, span=SETTLE_SPAN):
    """Frequency in Hz over the last span seconds of a tank that passes the refusal."""
    t, x = waveform(t, x)
    require_oscillation(t, x, span)
    return frequency(t, x, *_final(t, span))


def carrier_drift(t, x, span=SETTLE_SPAN):
    """Frequency of the last span seconds minus that of the span before it, in Hz."""
    t, x = waveform(t, x)
    start, stop = _final(t, 2 * span)
    middle = stop - span
    return frequency(t, x, middle, stop) - frequency(t, x, start, middle)


def steady_carrier(t, x, span=SETTLE_SPAN, max_drift_hz=MAX_CARRIER_DRIFT_HZ):
    """Frequency in Hz over the last span seconds of a tank that passes the refusal.

    The carrier must also have moved by at most max_drift_hz since the span
    before. The bound is fixed in Hz, not taken from the shift being measured,
    so a design with little pushing is not refused for it.
    """
    t, x = waveform(t, x)
    require_oscillation(t, x, span)
    drift = carrier_drift(t, x, span)
    if not abs(drift) <= max_drift_hz:
        raise NotOscillating(
            f"carrier moved {drift / 1e6:+.3g} MHz between the last two "
            f"{span * 1e9:.4g} ns windows, the bound is {max_drift_hz / 1e6:.3g} MHz")
    return frequency(t, x, *_final(t, span))


def cycle_mean(t, x, y, span=SETTLE_SPAN):
    """Mean of y over the whole cycles of x in the last span seconds.

    Whole cycles keep a ripple at the carrier or its harmonics out of the mean,
    which a fixed window of a few ns does not.
    """
    t, x = waveform(t, x)
    t, y = waveform(t, y)
    start, stop = _final(t, span)
    rising = _cycles(t, x, start, stop)
    first, last = rising[0], rising[-1]
    inside = (t > first) & (t < last)
    edges = np.interp([first, last], t, y)
    times = np.concatenate(([first], t[inside], [last]))
    values = np.concatenate(([edges[0]], y[inside], [edges[1]]))
    return float(np.trapezoid(values, times) / (last - first))


# settling

def settle_time(t, x, tolerance):
    """Time from which x stays within tolerance of its last value.

    The time is interpolated where x last enters the band; a record that
    never leaves the band settles at its first sample.
    """
    t, x = waveform(t, x)
    tolerance = _number(tolerance, "tolerance")
    if tolerance <= 0:
        raise WaveformError("tolerance must be positive")
    error = np.abs(x - x[-1])
    outside = np.flatnonzero(error > tolerance)
    if outside.size == 0:
        return float(t[0])
    index = outside[-1]
    e0, e1 = error[index], error[index + 1]
    return float(t[index] + (e0 - tolerance) / (e0 - e1) * (t[index + 1] - t[index]))


def largest_step(t, start):
    """Largest time step of the record from start on, in seconds."""
    t = waveform(t, np.zeros(np.size(t)))[0]
    start = _number(start, "start")
    if not t[0] <= start < t[-1]:
        raise WaveformError(f"start {start:.9g} s is outside the record")
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    return float(np.diff(t[first:]).max())


# start-up

def startup_time(t, x, enable, final_amplitude, fraction=STARTUP_FRACTION,
                 min_amplitude=MIN_AMPLITUDE):
    """Seconds from enable until the envelope first reaches fraction of final_amplitude.

    The envelope is interpolated between cycle middles. A final amplitude not
    above min_amplitude is refused, because a noise floor would be reached at
    once.
    """
    t, x = waveform(t, x)
    enable = _number(enable, "enable time")
    final_amplitude = _number(final_amplitude, "final amplitude")
    fraction = _number(fraction, "fraction")
    if not 0 < fraction <= 1:
        raise ValueError("fraction must be in (0, 1]")
    if final_amplitude <= min_amplitude:
        raise NotOscillating(
            f"final amplitude {final_amplitude * 1e3:.4g} mV is not above "
            f"{min_amplitude * 1e3:.4g} mV")
    if not t[0] <= enable < t[-1]:
        raise WaveformError(f"enable time {enable:.9g} s is outside the record")

    rising = _cycles(t, x, t[0], t[-1])
    stamps, amplitudes, _ = _envelope(t, x, rising)
    threshold = fraction * final_amplitude
    before = stamps < enable
    if (amplitudes[before] >= threshold).any():
        raise MeasurementError(
            f"envelope is already at {fraction:.0%} of {final_amplitude * 1e3:.4g} mV "
            f"before enable")
    reached = np.flatnonzero(~before & (amplitudes >= threshold))
    if reached.size == 0:
        raise MeasurementError(
            f"envelope never reaches {threshold * 1e3:.4g} mV "
            f"(largest {amplitudes.max() * 1e3:.4g} mV)")

    cycle = reached[0]
    if cycle == 0:
        crossing = stamps[0]
    else:
        s0, s1 = stamps[cycle - 1], stamps[cycle]
        a0, a1 = amplitudes[cycle - 1], amplitudes[cycle]
        crossing = s0 + (threshold - a0) / (a1 - a0) * (s1 - s0)
    return float(max(crossing, enable) - enable)


# tune and push

def band_coverage(bands, window_ghz=BAND_WINDOW_GHZ, band_count=BAND_COUNT):
    """Coverage of the tuning window by the bands.

    bands holds, for each band, its frequencies in GHz at vtune 0.1 and
    1.1 V in either order. Bands are sorted by their lower edge, and each
    junction compares the highest edge reached so far with the next lower
    edge, so a band nested in another makes no false hole. overlap_mhz is
    the smallest overlap (a hole counts minus its width) among junctions that
    touch the window. When no junction touches it, overlap_mhz is the best
    margin of one band over both window edges, negative if none covers it.
    """
    try:
        edges = np.asarray(bands, dtype=float)
    except (TypeError, ValueError):
        raise WaveformError("bands must be pairs of frequencies in GHz") from None
    if edges.ndim != 2 or edges.shape[1] != 2:
        raise WaveformError("bands must be pairs of frequencies in GHz")
    if edges.shape[0] != band_count:
        raise WaveformError(f"{edges.shape[0]} bands given, {band_count} expected")
    if not np.isfinite(edges).all():
        raise WaveformError("a band frequency is not finite")
    if (edges <= 0).any() or (edges > 1000).any():
        raise WaveformError("band frequencies must be positive and in GHz")
    window_low, window_high = (_number(value, "window edge") for value in window_ghz)
    if not window_low < window_high:
        raise WaveformError("window must run from low to high")

    low = edges.min(axis=1)
    high = edges.max(axis=1)
    order = np.argsort(low, kind="stable")
    low, high = low[order], high[order]

    reach = np.maximum.accumulate(high)[:-1]
    overlaps = reach - low[1:]
    top = np.maximum(reach, low[1:])
    bottom = np.minimum(reach, low[1:])
    touches = (top >= window_low) & (bottom <= window_high)
    if touches.any():
        overlap = overlaps[touches].min()
    else:
        overlap = np.max(np.minimum(window_low - low, high - window_high))
    return Coverage(float(low.min()), float(high.max()), float(overlap * 1e3))


def pushing_mhz_per_v(first, second):
    """Magnitude of the frequency change per volt of vdd, in MHz/V.

    Each point is (vdd in V, frequency in Hz).
    """
    points = []
    for point in (first, second):
        try:
            vdd, freq = point
        except (TypeError, ValueError):
            raise WaveformError(f"a pushing point is (vdd, frequency), not {point!r}") from None
        vdd = _number(vdd, "vdd")
        freq = _number(freq, "frequency")
        if vdd <= 0:
            raise WaveformError("vdd must be positive")
        if freq < 1e6:
            raise WaveformError(f"frequency {freq:.6g} must be given in Hz")
        points.append((vdd, freq))

    (v1, f1), (v2, f2) = points
    if v1 == v2:
        raise WaveformError("the two points share one vdd")
    return abs((f2 - f1) / (v2 - v1)) / 1e6


def _point(point, names, ranges):
    try:
        values = tuple(point)
    except TypeError:
        values = ()
    if len(values) != len(names):
        raise WaveformError(f"a point is ({', '.join(names)}), not {point!r}")
    values = tuple(_number(value, name) for value, name in zip(values, names))
    for value, name, (low, high, unit) in zip(values, names, ranges):
        if not low < value < high:
            raise WaveformError(f"{name} {value:.6g} is not a plausible value in {unit}")
    return values


VDD_RANGE = (0.0, 10.0, "V")
CURRENT_RANGE = (0.0, 1.0, "A")
FREQUENCY_RANGE = (1e6, 1e12, "Hz")


def current_change_pct_per_v(first, second):
    """Magnitude of the current change per volt of vdd, in % of the first point's current.

    Each point is (vdd in V, current in A).
    """
    names, ranges = ("vdd", "current"), (VDD_RANGE, CURRENT_RANGE)
    (v1, i1), (v2, i2) = (_point(point, names, ranges) for point in (first, second))
    if v1 == v2:
        raise WaveformError("the two points share one vdd")
    return abs((i2 - i1) / i1 / (v2 - v1)) * 100


def dfdi_mhz_per_ma(first, second):
    """Signed carrier change over core-current change, in MHz/mA.

    Each point is (core current in A, frequency in Hz).
    """
    names, ranges = ("current", "frequency"), (CURRENT_RANGE, FREQUENCY_RANGE)
    (i1, f1), (i2, f2) = (_point(point, names, ranges) for point in (first, second))
    if i1 == i2:
        raise WaveformError("the two points share one current")
    return (f2 - f1) / (i2 - i1) * 1e-9


# tail hold

def next_hold(history, tolerance=HOLD_TOLERANCE):
    """Next hold voltage for the tail regulation, or None once it has settled.

    history holds (hold, mean tail voltage) in V for each run so far, in order.
    The hold has settled when the last run's tail voltage lies within tolerance
    of its hold. The first step is a Newton step with HOLD_MAP_SLOPE, later
    steps are secant steps on the last two runs.
    """
    points = []
    for point in history:
        try:
            hold, tail = point
        except (TypeError, ValueError):
            raise WaveformError(f"a hold point is (hold, tail), not {point!r}") from None
        hold, tail = _number(hold, "hold"), _number(tail, "tail voltage")
        if not 0 < hold < 5 or not 0 < tail < 5:
            raise WaveformError(f"hold {hold:.6g} V or tail {tail:.6g} V is not a supply-level voltage")
        points.append((hold, tail))
    if not points:
        raise WaveformError("no run to settle from")

    hold, tail = points[-1]
    error = tail - hold
    if abs(error) < tolerance:
        return None
    if len(points) < 2:
        return hold + error / (1 - HOLD_MAP_SLOPE)
    previous_hold, previous_tail = points[-2]
    previous_error = previous_tail - previous_hold
    if error == previous_error or hold == previous_hold:
        return tail
    return hold - error * (hold - previous_hold) / (error - previous_error)
