"""Post script of the powerup bench: bias settling from an all-zero power-up and the start-up after it.

Each case has a quiet run from the start of the supply ramp, with long steps
and no seed, and a start-up run at a 2 ps step from a state of the quiet run;
the start-up file's origin column holds that state's time. With en low the
state is the quiet run's end, bias_settle_us is the time a system must wait
after the start of the ramp before en, and startup_ns counts from the en edge
at ENABLE_NS of the start-up run. With en held high through the ramp,
powerup_ns counts from the start of the ramp, the origin plus the start-up
run's time to 90% of its settled amplitude.
"""
import argparse
import os
import sys
from pathlib import Path

from gaito import measure
from gaito.osc import read_wrdata

QUIET_FILE = "powerup_quiet_{}.txt"
START_FILE = "powerup_start_{}.txt"
BIAS_NODES = ("vbp", "vvar", "vbr", "hold")
SETTLE_TOLERANCE = 1e-3
ENABLE_NS = 1.0
MAX_STEP = 2e-12

EXIT_INPUT = measure.EXIT_INPUT
EXIT_REFUSED = measure.EXIT_REFUSED


def bias_settle(data):
    """Seconds from the start of the ramp until every bias node stays within SETTLE_TOLERANCE of its end."""
    t = data["time"]
    settle = max(measure.settle_time(t, data[node], SETTLE_TOLERANCE) for node in BIAS_NODES)
    # the end value is only a settled value if the second half of the record is flat
    if settle > (t[0] + t[-1]) / 2:
        raise measure.MeasurementError(
            f"the bias is still settling: within {SETTLE_TOLERANCE * 1e3:.3g} mV only from "
            f"{settle * 1e6:.4g} us of a {(t[-1] - t[0]) * 1e6:.4g} us record")
    return settle


def origin_time(data):
    """Time of the quiet run at which the start-up run begins, one value in the origin column."""
    origin = data["origin"]
    if origin.min() != origin.max() or not origin[0] >= 0:
        raise measure.WaveformError("the origin column must hold one time, not negative")
    return float(origin[0])


def start(data, enable):
    """Seconds from enable to 90% of the settled amplitude, and the largest step after enable."""
    t, tank = measure.waveform(data["time"], data["tank"])
    step = measure.largest_step(t, enable)
    if step > MAX_STEP * (1 + 1e-6):
        raise measure.WaveformError(
            f"a step of {step / 1e-12:.4g} ps after {enable / 1e-9:.4g} ns, "
            f"above {MAX_STEP / 1e-12:.3g} ps")
    final = measure.require_oscillation(t, tank).amplitude
    return measure.startup_time(t, tank, enable, final), step


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gaito.powerup", description=__doc__)
    parser.add_argument("--dir", help="folder of the wrdata files (default $SIGNOFF_DIR, else .)")
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")

    def quiet():
        file = QUIET_FILE.format("low")
        with measure.blame(file):
            return {"bias_settle_us": bias_settle(read_wrdata(folder / file, ("time", *BIAS_NODES))) / 1e-6}

    def startup():
        file = START_FILE.format("low")
        with measure.blame(file):
            time, step = start(read_wrdata(folder / file, ("time", "tank")), ENABLE_NS * 1e-9)
        return {"startup_ns": time / 1e-9, "startup_step_ps": step / 1e-12}

    def powerup():
        file = START_FILE.format("high")
        with measure.blame(file):
            data = read_wrdata(folder / file, ("time", "tank", "origin"))
            time, step = start(data, 0.0)
            origin = origin_time(data)
        return {"powerup_ns": (origin + time) / 1e-9, "powerup_step_ps": step / 1e-12}

    # each group prints on its own, so a core that does not start still shows how the bias settled
    codes = [measure.report("powerup", group) for group in (quiet, startup, powerup)]
    return max(codes)


if __name__ == "__main__":
    sys.exit(main())
