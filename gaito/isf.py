"""Impulse sensitivity of a running oscillator from twin transients in ngspice."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gaito import measure, ngspice, phasenoise
from gaito.osc import read_wrdata

# a 2 ps triangle is a few degrees of a 14 GHz cycle and slower than the carrier's own edge
PULSE_S = 2e-12


@dataclass(frozen=True)
class Sensitivity:
    """Settled phase shift per coulomb at the phases where the impulses landed."""

    node: str
    phases: np.ndarray
    rad_per_coulomb: np.ndarray

    def fit(self):
        return phasenoise.fourier_fit(self.phases, self.rad_per_coulomb)

    def on_grid(self, count=phasenoise.PHASES):
        return phasenoise.fourier_eval(self.fit(), phasenoise.uniform_phases(count))


def fine_crossings(t, x):
    """Rising zero crossings from a cubic through the two samples each side.

    Linear interpolation on a 2 ps grid moves a 14 GHz crossing by a few
    tenths of a milliradian as the grid slides along the carrier, which is a
    few percent of a small impulse's shift.
    """
    t, x = measure.waveform(t, x)
    index = np.flatnonzero((x[:-1] < 0) & (x[1:] >= 0))
    index = index[(index >= 1) & (index + 2 < x.size)]
    result = []
    for i in index:
        times = t[i - 1:i + 3]
        values = x[i - 1:i + 3]
        scale = times[2] - times[1]
        cubic = np.polynomial.polynomial.Polynomial.fit((times - times[1]) / scale, values, 3)
        guess = -x[i] / (x[i + 1] - x[i])
        roots = [root.real for root in cubic.roots()
                 if abs(root.imag) < 1e-9 and -0.01 <= root.real <= 1.01]
        root = min(roots, key=lambda value: abs(value - guess)) if roots else guess
        result.append(times[1] + root * scale)
    return np.array(result)


def alternating(charge, count):
    """Charges of alternating sign, so a sensitivity with a large mean does not pile up phase."""
    return [charge * (-1) ** index for index in range(count)]


def pulse_source(name, node, times, charges, width=PULSE_S):
    """A current source that puts each charge into node as a triangle centred on its time."""
    if len(charges) != len(times):
        raise ValueError("one charge is needed for each time")
    points = ["0 0"]
    for time, charge in zip(times, charges):
        start = time - width / 2
        peak = 2 * charge / width
        points += [f"{start:.6e} 0", f"{time:.6e} {peak:.6e}", f"{start + width:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def transient(folder, name, body, settings, stop, step, probes):
    """One transient of body with settings before it; returns the probes' columns by name.

    probes maps a column name to an ngspice expression and the nodes it needs.
    """
    nodes = sorted({node for _, needed in probes.values() for node in needed})
    lines = [*body,
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "save " + " ".join(f"v({node})" for node in nodes),
             *settings,
             f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
             *(f"let {column} = {expression}" for column, (expression, _) in probes.items()),
             f"wrdata {name}.txt {' '.join(probes)}",
             ".endc",
             ".end"]
    ngspice.run(folder, name, "\n".join(lines))
    return read_wrdata(Path(folder) / f"{name}.txt", ("time", *probes))


def twins(folder, name, body, settings, node, times, charge, stop, step, carrier, frequency):
    """Settled phase shift per coulomb for impulses into node, from a run and its opposite twin.

    carrier is the probe of the differential carrier, (expression, nodes), and
    frequency the steady carrier of the same circuit without impulses. The
    carrier must be steady before the first impulse. Returns a Sensitivity.
    """
    charges = np.array(alternating(charge, len(times)))
    crossings = {}
    for sign, suffix in ((1, "plus"), (-1, "minus")):
        source = pulse_source("iimpulse", node, times, sign * charges)
        run = f"{name}_{suffix}"
        data = transient(folder, run, [*body, source], settings, stop, step, {"carrier": carrier})
        t, x = data["time"], data["carrier"]
        lead = t < times[0] - PULSE_S
        with measure.blame(run):
            measure.require_oscillation(t[lead], x[lead], span=min(measure.SETTLE_SPAN, t[lead][-1] / 3))
            crossings[sign] = fine_crossings(t, x)
    with measure.blame(name):
        phases, shifts = phasenoise.phase_shifts(crossings[1], crossings[-1], times, frequency)
    return Sensitivity(node, phases, shifts / charges)
