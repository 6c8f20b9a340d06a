"""Command benches tune, push and dfdi: whole-circuit transients built on the osc deck."""

import argparse
import os
import re
import sys
from pathlib import Path

from gaito import measure, netlist as joined, ngspice
from gaito.osc import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSC_DECK = ROOT / "benches" / "osc.sp"
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)

# every run starts from the operating point with en high and a kick of KICK_C across the tank,
# which puts the tank near its settled swing. With the pair's wells forward biased and the
# fourfold tail the carrier at fast still moved 2.5 MHz between the windows ending at 6 and 9 ns,
# so the runs are 12 ns long and measure their last 3 ns. The step limit and integration method
# are the osc deck's (trapezoidal at 2 ps).
STOP_NS = 12.0
STEP_PS = 2.0
KICK_C = 120e-15

COIL_OHM = 7.57
NOMINAL_VDD = 1.2
PUSH_STEP = 0.06
REFERENCE_A = 50e-6

# the hold of the tail regulation starts from the settled hold of the nominal die at the
# corner (osc on the extracted core, the same table as benches/hold_start.sp) and settles
# within SETTLE_RUNS transients
SETTLE_RUNS = 6


def hold_guess(vdd, temp):
    """Settled hold in V of the nominal die at band 2 and 0.6 V, by supply and temperature."""
    if vdd > 1.23:
        return 0.8824
    if vdd > 1.17:
        return 0.9310
    return 1.0189 if temp < 20 else 0.9858


# dfdi moves the core current by offsetting the hold, since a resistor in the bias sets it
DFDI_HOLD_STEP = 3e-3

# search
TARGET_HZ = 14e9
TOLERANCE_HZ = 100e6
SEARCH_RUNS = 6
START = measure.NOMINAL_SETTING
VTUNE_RANGE = (0.1, 1.1)
BAND_COUNT = measure.BAND_COUNT
GUESS_SLOPE = 0.7e9  # Hz/V, the mean tuning gain of a band
BAND_STEP = 0.03  # carrier ratio of adjacent bands

EXIT_INPUT = measure.EXIT_INPUT
EXIT_REFUSED = measure.EXIT_REFUSED


class SearchError(measure.MeasurementError):
    """No band and vtune put the carrier near the target."""


# decks

def expand(text, seen=()):
    """Text with every .include $ROOT/... replaced by the file it names, recursively."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        path = ROOT / match.group(1)
        if path in seen:
            raise SystemExit(f"{path}: includes itself")
        try:
            lines.append(expand(path.read_text(), (*seen, path)))
        except OSError as error:
            raise SystemExit(f"{path}: cannot be read ({error})") from None
    return "\n".join(lines)


def netlist_part():
    text = OSC_DECK.read_text()
    body = text.split("\n.control", 1)[0]
    if "whole_circuit.sp" not in body:
        raise SystemExit(f"{OSC_DECK}: does not include the whole-circuit fixture")
    return expand(body)


def deck_text(name, band, vtune, dv, isink, hold, probes):
    """The whole-circuit deck of one run, which writes its probes to name.txt."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = joined.for_benches()
    lines = netlist_part().splitlines()
    title, body = lines[0], lines[1:]
    saves = sorted({node for _, nodes in probes.values() for node in nodes})
    deck = [title, f".include {header}", f".include {netlist}", *body,
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "save " + " ".join(f"v({node})" for node in saves),
            f"alterparam band={band}",
            f"alterparam vtune={vtune:.4f}",
            "alterparam enref=1",
            f"alterparam dv={dv:.4f}",
            f"alterparam isink={isink:.6g}",
            f"alterparam vhold={hold:.6f}",
            f"alterparam kickq={KICK_C:.4g}",
            "reset",
            f"tran {STEP_PS:g}p {STOP_NS:g}n 0 {STEP_PS:g}p",
            *(f"let {column} = {expression}" for column, (expression, _) in probes.items()),
            f"wrdata {name}.txt {' '.join(probes)}",
            ".endc",
            ".end"]
    return "\n".join(deck) + "\n"


TANK = {"tank": ("v(xdut.outp) - v(xdut.outn)", ("xdut.outp", "xdut.outn")),
        "tail": ("v(xdut.tail)", ("xdut.tail",))}
OPERATING = {**TANK,
             "coil": ("v(xdut.tail) - v(xdut.com)", ("xdut.tail", "xdut.com")),
             "vvar": ("v(xdut.vvar)", ("xdut.vvar",))}


# runs



class Bench:
    """Whole-circuit transients in one folder, one after another.

    A command bench gets one core, so ngspice runs in sequence. Runs with the
    same setting are made once and read again from the cache.
    """

    def __init__(self, folder, probes=OPERATING):
        self.folder = Path(folder)
        self.probes = probes
        self.cache = {}

    def transient(self, name, band, vtune, dv, isink, hold):
        ngspice.run(self.folder, name, deck_text(name, band, vtune, dv, isink, hold, self.probes))
        return read_wrdata(self.folder / f"{name}.txt", ("time", *self.probes))

    def simulate(self, name, band, vtune, dv, isink, hold):
        key = (band, round(vtune, 4), round(dv, 4), float(f"{isink:.6g}"), round(hold, 6))
        if key not in self.cache:
            self.cache[key] = (name, self.transient(name, band, vtune, dv, isink, hold))
        return self.cache[key]

    def settle(self, name, band, vtune, dv=0.0, isink=REFERENCE_A, start=None):
        """Hold voltage at which the tail regulation is in steady oscillation.

        The hold keeps its value from earlier operation, and the loop behind it
        is far slower than a transient, so each run starts with the hold set and
        the hold is moved to the mean tail voltage until the two agree.
        """
        history = []
        if start is None:
            start = hold_guess(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        hold = round(start, 6)
        for count in range(1, SETTLE_RUNS + 1):
            run, data = self.simulate(f"{name}{count}", band, vtune, dv, isink, hold)
            with measure.blame(run):
                measure.require_oscillation(data["time"], data["tank"])
                tail = measure.cycle_mean(data["time"], data["tank"], data["tail"])
            history.append((hold, tail))
            following = measure.next_hold(history)
            if following is None:
                return hold
            hold = round(following, 6)
        raise measure.NotOscillating(
            f"{name}: the tail hold did not settle within {measure.HOLD_TOLERANCE * 1e3:.3g} mV "
            f"in {SETTLE_RUNS} transients (last {history[-1][0]:.5f} V against {history[-1][1]:.5f} V)")

    def carrier(self, name, band, vtune, hold, dv=0.0, isink=REFERENCE_A):
        """Settled carrier in Hz, refused unless the tank is steady."""
        name, data = self.simulate(name, band, vtune, dv, isink, hold)
        with measure.blame(name):
            return measure.settled_frequency(data["time"], data["tank"])

    def operating(self, name, band, vtune, hold, dv=0.0, isink=REFERENCE_A):
        """Carrier in Hz, mean core current in A and mean vvar in V of a steady run.

        The carrier must also hold still between the last two windows.
        """
        name, data = self.simulate(name, band, vtune, dv, isink, hold)
        t, tank = data["time"], data["tank"]
        with measure.blame(name):
            freq = measure.steady_carrier(t, tank)
            core = measure.cycle_mean(t, tank, data["coil"]) / COIL_OHM
            vvar = measure.cycle_mean(t, tank, data["vvar"])
        return freq, core, vvar


# search

def search_setting(carrier, target=TARGET_HZ, tolerance=TOLERANCE_HZ, runs=SEARCH_RUNS,
                   start=START, vtune_range=VTUNE_RANGE, band_count=BAND_COUNT):
    """Band and vtune whose carrier lies within tolerance of target.

    carrier(band, vtune) returns the settled carrier in Hz. The carrier rises
    with vtune and falls as the band code rises. Each band is searched by
    secant steps on vtune, from the last two points of the band, or with
    GUESS_SLOPE until the band has two. When vtune is at the end of its range
    and the carrier is still short of target, the next band is tried, and a
    band is never tried twice. At most runs transients are made. Returns
    (band, vtune, carrier, runs made).
    """
    low, high = vtune_range
    band, vtune = start
    if band not in range(band_count) or not low <= vtune <= high:
        raise ValueError(f"start {start} is outside the bands or the tuning range")
    tried = {band: []}

    for count in range(1, runs + 1):
        freq = carrier(band, vtune)
        if not isinstance(freq, (int, float)) or not 1e9 < freq < 1e12:
            raise measure.WaveformError(f"carrier {freq!r} is not a frequency in Hz")
        if abs(freq - target) <= tolerance:
            return band, vtune, freq, count

        points = tried[band]
        points.append((vtune, freq))
        slope = GUESS_SLOPE
        if len(points) >= 2:
            (v0, f0), (v1, f1) = points[-2:]
            if v1 != v0 and (f1 - f0) / (v1 - v0) > 0:
                slope = (f1 - f0) / (v1 - v0)

        wanted = vtune + (target - freq) / slope
        clipped = min(max(wanted, low), high)
        if clipped == vtune:
            # the band ends short of target, so move one band toward it
            step = -1 if freq < target else 1
            band += step
            if band not in range(band_count):
                raise SearchError(
                    f"no band reaches {target / 1e9:.4g} GHz, the last ends at {freq / 1e9:.5g} GHz")
            if band in tried:
                raise SearchError(
                    f"{target / 1e9:.4g} GHz lies in a hole between bands {band} and {band - step}")
            tried[band] = []
            guess = freq * (1 + BAND_STEP) ** -step
            clipped = min(max(vtune + (target - guess) / GUESS_SLOPE, low), high)
        vtune = round(clipped, 4)

    raise SearchError(
        f"no setting within {tolerance / 1e6:.4g} MHz of {target / 1e9:.4g} GHz "
        f"in {runs} transients")


# benches

def tune(bench):
    # one hold for every band, since the tail voltage moves only a few mV between them
    hold = bench.settle("tune_settle", *START)
    figures = {"tune_hold_v": f"{hold:.5f}"}
    bands = []
    for band in range(BAND_COUNT):
        low = bench.carrier(f"band{band}_low", band, 0.1, hold)
        high = bench.carrier(f"band{band}_high", band, 1.1, hold)
        figures[f"band{band}_ghz_at_0v1"] = f"{low / 1e9:.4f}"
        figures[f"band{band}_ghz_at_1v1"] = f"{high / 1e9:.4f}"
        bands.append((low / 1e9, high / 1e9))
    coverage = measure.band_coverage(bands)
    figures["f_low_ghz"] = f"{coverage.f_low_ghz:.4f}"
    figures["f_high_ghz"] = f"{coverage.f_high_ghz:.4f}"
    figures["overlap_mhz"] = f"{coverage.overlap_mhz:.1f}"
    return figures


def nearest_setting(bench, name, hold=None):
    """Band and vtune whose carrier lies within TOLERANCE_HZ of TARGET_HZ, searched from START.

    The search runs at one hold, settled at START unless hold is given.
    Returns (band, vtune, hold, search runs made).
    """
    if hold is None:
        hold = bench.settle(f"{name}_settle", *START)
    searched = iter(range(1, SEARCH_RUNS + 1))
    band, vtune, _, runs = search_setting(
        lambda band, vtune: bench.carrier(f"{name}_search{next(searched)}", band, vtune, hold))
    return band, vtune, hold, runs


def push(bench, vdd):
    band, vtune, hold, runs = nearest_setting(bench, "push")

    # step toward nominal, so the second point stays inside the supply range
    step = PUSH_STEP if vdd < NOMINAL_VDD - 1e-6 else -PUSH_STEP
    hold_first = bench.settle("push_corner", band, vtune, start=hold)
    hold_second = bench.settle("push_step", band, vtune, step, start=hold_first)
    first, core_first, _ = bench.operating("push_corner", band, vtune, hold_first)
    second, core_second, _ = bench.operating("push_step", band, vtune, hold_second, step)
    return {
        "push_hold0_v": f"{hold_first:.5f}",
        "push_hold1_v": f"{hold_second:.5f}",
        "push_band": f"{band}",
        "push_vtune_v": f"{vtune:.4f}",
        "push_search_runs": f"{runs}",
        "push_f0_ghz": f"{first / 1e9:.5f}",
        "push_f1_ghz": f"{second / 1e9:.5f}",
        "core0_ma": f"{core_first * 1e3:.5f}",
        "core1_ma": f"{core_second * 1e3:.5f}",
        "pushing_mhz_per_v": f"{measure.pushing_mhz_per_v((vdd, first), (vdd + step, second)):.2f}",
        "core_pct_per_v": "{:.3f}".format(
            measure.current_change_pct_per_v((vdd, core_first), (vdd + step, core_second))),
    }


def dfdi(bench):
    band, vtune = measure.NOMINAL_SETTING
    hold = bench.settle("dfdi_settle", band, vtune)
    low = bench.operating("dfdi_low", band, vtune, hold - DFDI_HOLD_STEP)
    high = bench.operating("dfdi_high", band, vtune, hold + DFDI_HOLD_STEP)
    (f_low, core_low, vvar_low), (f_high, core_high, vvar_high) = low, high
    return {
        "dfdi_f0_ghz": f"{f_low / 1e9:.5f}",
        "dfdi_f1_ghz": f"{f_high / 1e9:.5f}",
        "dfdi_core0_ma": f"{core_low * 1e3:.5f}",
        "dfdi_core1_ma": f"{core_high * 1e3:.5f}",
        "dfdi_dvvar_mv": f"{(vvar_high - vvar_low) * 1e3:.3f}",
        "dfdi_mhz_per_ma": f"{measure.dfdi_mhz_per_ma((core_low, f_low), (core_high, f_high)):.1f}",
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gaito.tuning", description=__doc__)
    parser.add_argument("bench", choices=("tune", "push", "dfdi"))
    args = parser.parse_args(argv)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if name not in os.environ:
            raise SystemExit(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])

    # figures are printed only once every run of the bench has been measured
    benches = {"tune": lambda: tune(Bench(folder, TANK)),
               "push": lambda: push(Bench(folder), float(os.environ["SIGNOFF_VDD"])),
               "dfdi": lambda: dfdi(Bench(folder))}
    return measure.report(args.bench, benches[args.bench])


if __name__ == "__main__":
    sys.exit(main())
