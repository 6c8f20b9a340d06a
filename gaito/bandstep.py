"""Post script of the band_step bench: settling of the carrier and of vsw after a band change."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from gaito import measure
from gaito.osc import read_wrdata

DATA_FILE = "band_step.txt"
COLUMNS = ("time", "clk", "vsw")
STEP_S = 6e-9
WINDOW_S = 4e-9
TOLERANCES = (1e-3, 1e-4)
RAIL_TOLERANCE_V = 5e-3


def carrier_series(t, clk, start, window=WINDOW_S):
    """Window end times and carrier in Hz of each whole window from start."""
    ends, carriers = [], []
    edge = start
    while edge + window <= t[-1]:
        carriers.append(measure.frequency(t, clk, edge, edge + window))
        ends.append(edge + window)
        edge += window
    if len(carriers) < 3:
        raise measure.WaveformError("fewer than three carrier windows after the band change")
    return np.array(ends), np.array(carriers)


def figures(data, step=STEP_S):
    t, clk, vsw = data["time"], data["clk"], data["vsw"]
    ends, carriers = carrier_series(t, clk, step)
    found = {
        "before_ghz": measure.frequency(t, clk, step - WINDOW_S, step) / 1e9,
        "after_ghz": carriers[-1] / 1e9,
        "vsw_before_v": float(np.interp(step, t, vsw)),
        "vsw_low_v": float(np.min(vsw[t >= step])),
        "vsw_settle_ns": (measure.settle_time(t[t >= step], vsw[t >= step], RAIL_TOLERANCE_V) - step) * 1e9,
    }
    for tolerance in TOLERANCES:
        name = f"settle_ns_{tolerance * 100:g}pct".replace(".", "p")
        found[name] = (measure.settle_time(ends, carriers, tolerance * carriers[-1]) - step) * 1e9
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gaito.bandstep", description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    args = parser.parse_args(argv)
    return measure.report("bandstep", lambda: figures(read_wrdata(args.folder / DATA_FILE, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main())
