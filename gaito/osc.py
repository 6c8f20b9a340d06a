"""Post script of the osc bench: reads the wrdata files of the whole-circuit run."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from gaito import measure

START_FILE = "osc_start.txt"
REFERENCE_FILE = "osc_ref.txt"
COLUMNS = ("time", "tank", "clk")

EXIT_INPUT = measure.EXIT_INPUT
EXIT_REFUSED = measure.EXIT_REFUSED


def read_wrdata(path, columns=COLUMNS):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays, one for each name in columns.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise measure.WaveformError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise measure.WaveformError(f"{path}: file is empty")
    header = lines[0][1]
    if len(set(header)) != len(header):
        raise measure.WaveformError(f"{path}: repeated name in header {' '.join(header)}")
    missing = [name for name in columns if name not in header]
    if missing:
        raise measure.WaveformError(f"{path}: header lacks {', '.join(missing)}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise measure.WaveformError(
                f"{path}:{number}: {len(fields)} fields, the header names {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise measure.WaveformError(f"{path}:{number}: unparsed line") from None
    if not rows:
        raise measure.WaveformError(f"{path}: header but no data")

    table = np.array(rows)
    data = {name: table[:, header.index(name)] for name in columns}
    for name in columns[1:]:
        try:
            measure.waveform(data[columns[0]], data[name])
        except measure.WaveformError as error:
            raise measure.WaveformError(f"{path}: {name}: {error}") from None
    return data




def figures(start, reference, enable):
    """Figures of the osc bench from the start run and the optional reference run."""
    t, tank, clk = start["time"], start["tank"], start["clk"]
    with measure.blame(START_FILE):
        settled = measure.require_oscillation(t, tank)
    final = settled.amplitude
    if reference is not None:
        with measure.blame(REFERENCE_FILE):
            own = measure.require_oscillation(reference["time"], reference["tank"])
        final = max(final, own.amplitude)

    window = (t[-1] - measure.SETTLE_SPAN, t[-1])
    with measure.blame(START_FILE):
        return {
            "freq_ghz": measure.frequency(t, tank, *window) / 1e9,
            "startup_ns": measure.startup_time(t, tank, enable, final) / 1e-9,
            "ripple_pct": settled.ripple_pct,
            "swing_mvpp": measure.swing_pp(t, clk) * 1e3,
            "duty_pct": measure.duty_cycle(t, clk, *window) * 100,
            "amp_mv": settled.amplitude * 1e3,
        }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gaito.osc", description=__doc__)
    parser.add_argument("--dir", help="folder of the wrdata files (default $SIGNOFF_DIR, else .)")
    parser.add_argument("--enable-ns", type=float, default=1.0, help="time of the en edge in ns")
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")

    def compute():
        start = read_wrdata(folder / START_FILE)
        reference_path = folder / REFERENCE_FILE
        if reference_path.exists():
            reference = read_wrdata(reference_path)
        else:
            reference = None
            print(f"osc: {reference_path} is absent, so the settled amplitude of "
                  f"{START_FILE} is the start-up reference", file=sys.stderr)
        return figures(start, reference, args.enable_ns * 1e-9)

    return measure.report("osc", compute)


if __name__ == "__main__":
    sys.exit(main())
