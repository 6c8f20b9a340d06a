"""Large-signal tank capacitance against vtune, from the varactor_cv bench."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from gaito import measure
from gaito.osc import read_wrdata

CARRIER_HZ = 14e9
WINDOW_S = 1e-9


def fundamental_capacitance(t, current, voltage, carrier=CARRIER_HZ, window=WINDOW_S):
    """Capacitance in F at the carrier: quadrature current over the voltage's fundamental.

    The window must hold whole cycles of the carrier; the last window seconds are used.
    """
    t, current = measure.waveform(t, current)
    t, voltage = measure.waveform(t, voltage)
    start = t[-1] - window
    if start < t[0]:
        raise measure.WaveformError("record is shorter than the window")
    cycles = window * carrier
    if abs(cycles - round(cycles)) > 1e-6:
        raise measure.WaveformError("window must hold whole cycles")
    keep = t >= start
    omega = 2 * np.pi * carrier
    phasor = {}
    for name, wave in (("current", current), ("voltage", voltage)):
        wave = wave[keep]
        phasor[name] = (np.trapezoid(wave * np.sin(omega * t[keep]), t[keep])
                        + 1j * np.trapezoid(wave * np.cos(omega * t[keep]), t[keep])) * 2 / window
    if abs(phasor["voltage"]) <= 0:
        raise measure.WaveformError("no swing at the carrier")
    return (phasor["current"] / phasor["voltage"]).imag / omega


def sweep(folder):
    points = []
    for path in sorted(Path(folder).glob("cv_*.txt")):
        match = re.fullmatch(r"cv_([0-9.]+)\.txt", path.name)
        if not match:
            continue
        data = read_wrdata(path, ("time", "iside", "vside"))
        points.append((float(match.group(1)),
                       fundamental_capacitance(data["time"], data["iside"], data["vside"])))
    if len(points) < 2:
        raise measure.WaveformError(f"{folder}: fewer than two cv_*.txt files")
    return sorted(points)


def post(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    points = sweep(folder)
    with open(folder / "cv.csv", "w") as out:
        out.write("vtune_v,c_ff\n")
        for vtune, cap in points:
            out.write(f"{vtune:.2f},{cap * 1e15:.3f}\n")
    caps = [cap for _, cap in points]
    print(f"cv_max_ff = {max(caps) * 1e15:.2f}")
    print(f"cv_min_ff = {min(caps) * 1e15:.2f}")


def plot(csvs, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(4.5, 3.2), dpi=110)
    for csv in csvs:
        table = np.loadtxt(csv, delimiter=",", skiprows=1)
        axis.plot(table[:, 0], table[:, 1], marker="o", markersize=3, label=Path(csv).parent.name)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("tank capacitance per side (fF)")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "--plot":
        plot(argv[2:], argv[1])
        return 0
    post(argv)
    return 0


if __name__ == "__main__":
    sys.exit(main())
