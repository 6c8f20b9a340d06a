"""Post script of the restart bench: start-up after a short and a long en-low interval.

The short run starts with en high, takes en low at OFF_NS and high again at
SHORT_ON_NS. Its final amplitude is the larger of the settled amplitude before en
falls and at the end of the run, and the start-up time is counted from the
restart, on the record from SKIP_NS after en falls, when the tank has died away.
The long run starts from the end state of a long en-low interval, with en rising
at LONG_ON_NS, and its final amplitude is its own settled amplitude.
"""
import argparse
import os
import sys
from pathlib import Path

from gaito import measure
from gaito.osc import read_wrdata

OFF_NS = 10.0
SKIP_NS = 3.0
SHORT_ON_NS = 15.0
LONG_ON_NS = 1.0
RUNS = {"short": "restart_short.txt", "long": "restart_long.txt"}

EXIT_INPUT = measure.EXIT_INPUT
EXIT_REFUSED = measure.EXIT_REFUSED


def restart_ns(data, off_ns=OFF_NS, on_ns=SHORT_ON_NS, skip_ns=SKIP_NS):
    t, tank = measure.waveform(data["time"], data["tank"])
    before = t <= off_ns * 1e-9
    after = t >= (off_ns + skip_ns) * 1e-9
    if before.sum() < 2 or after.sum() < 2:
        raise measure.WaveformError("the record does not span the en-low interval")
    # the first start may still be settling at slow_cold, so only the end must be steady
    first = measure.settled_amplitude(t[before], tank[before])
    last = measure.require_oscillation(t[after], tank[after])
    final = max(first, last.amplitude)
    return measure.startup_time(t[after], tank[after], on_ns * 1e-9, final) / 1e-9


def start_ns(data, on_ns=LONG_ON_NS):
    t, tank = measure.waveform(data["time"], data["tank"])
    final = measure.require_oscillation(t, tank).amplitude
    return measure.startup_time(t, tank, on_ns * 1e-9, final) / 1e-9


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gaito.restart", description=__doc__)
    parser.add_argument("--dir", help="folder of the wrdata files (default $SIGNOFF_DIR, else .)")
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")

    def compute():
        figures = {}
        for name, file in RUNS.items():
            with measure.blame(file):
                data = read_wrdata(folder / file, ("time", "tank"))
                figures[f"restart_{name}_ns"] = restart_ns(data) if name == "short" else start_ns(data)
        return figures

    return measure.report("restart", compute, form="{:.4f}")


if __name__ == "__main__":
    sys.exit(main())
