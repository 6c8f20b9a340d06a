"""Synthetic waveforms with known answers for the measurement tests."""

import numpy as np

CARRIER = 14e9


def ngspice_time(stop, step, seed=1):
    """Time points from 0 to stop with steps spread over 0.5 to 1.5 times step."""
    rng = np.random.default_rng(seed)
    count = int(stop / step * 1.2) + 10
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5 * step, 1.5 * step, count))))
    t = t[t < stop]
    return np.append(t, stop)


def sine(t, amplitude=0.8, freq=CARRIER, phase=0.0):
    return amplitude * np.sin(2 * np.pi * freq * t + phase)


def growth_envelope(t, enable, tau, initial, final):
    """Van der Pol envelope, flat at initial until enable and settling at final."""
    elapsed = np.clip(t - enable, 0.0, None)
    k = (final / initial) ** 2 - 1
    return final / np.sqrt(1 + k * np.exp(-2 * elapsed / tau))


def growth_crossing(enable, tau, initial, final, level):
    """Time at which growth_envelope reaches level."""
    k = (final / initial) ** 2 - 1
    return enable + tau / 2 * np.log(k / ((final / level) ** 2 - 1))


def narrowband_noise(t, rms, centre=CARRIER, bandwidth=200e6, tones=60, seed=6):
    """Gaussian-like noise from many tones inside centre plus or minus half the bandwidth."""
    rng = np.random.default_rng(seed)
    freqs = centre + rng.uniform(-bandwidth / 2, bandwidth / 2, tones)
    weights = rng.normal(size=tones)
    phases = rng.uniform(0, 2 * np.pi, tones)
    waves = np.cos(2 * np.pi * freqs[:, None] * t[None, :] + phases[:, None])
    x = (weights[:, None] * waves).sum(axis=0)
    return x * rms / np.sqrt(np.mean(x ** 2))


def buffer_output(tank, half_swing=0.29, gain=4.0, offset=0.0):
    """Limiting CML output driven by the tank, with an input offset in volts."""
    return half_swing * np.tanh(gain * (tank + offset))


def write_wrdata(path, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .8e} " for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def chirp(t, amplitude=0.8, freq=CARRIER, rate=0.0, phase=0.0):
    """Sine whose frequency moves from freq by rate (Hz/s) over time."""
    return amplitude * np.sin(2 * np.pi * (freq * t + rate * t * t / 2) + phase)
