"""runs/search_tt.md from the run folders of make search_tt."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from gaito import bandtable, measure
from gaito.osc import read_wrdata

BENCH = "search_tt"
WAVEFORM_FILE = "search_tt.txt"
COLUMNS = ("time", "clk", "vsw", "g0", "g1")
LEVELS = ("vsw", "g0", "g1")
BANDS = range(measure.BAND_COUNT)
BAND_STEP = 0.02
BAND_TABLE = Path("benches/band_table.txt")
CORNER = "tt"

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
PARAMETER = re.compile(r"\b([a-z_][a-z0-9_]*)=(-?[0-9][0-9.]*(?:e[-+]?[0-9]+)?)(?=\s|$)", re.IGNORECASE)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.MULTILINE)
FAILURE = re.compile(r"^.*(error|failed|abort).*$", re.IGNORECASE | re.MULTILINE)


def figures(text):
    """The name = value lines of a run log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def parameters(deck):
    """Plain numeric .param values of a deck, the last definition of each name as in ngspice."""
    found = {}
    for line in deck.splitlines():
        if line.lower().startswith(".param"):
            for name, value in PARAMETER.findall(line):
                found[name.lower()] = float(value)
    return found


def model_carriers(path=BAND_TABLE, corner=CORNER):
    """Carrier in Hz of each band at vtune 0.6 V from the model's band table."""
    mid = bandtable.VTUNES.index(0.6)
    return {band: carriers[mid] * 1e9 for band, carriers in bandtable.read(path)[corner].items()}


def window_mean(t, x, start, stop):
    inside = (t > start) & (t < stop)
    edges = np.interp([start, stop], t, x)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([edges[0]], x[inside], [edges[1]]))
    return float(np.trapezoid(values, times) / (stop - start))


def number(found, name):
    try:
        return float(found[name])
    except (KeyError, ValueError):
        return None


def shown(value, form="{:.4f}"):
    return "not printed" if value is None else form.format(value)


class Run:
    """One run folder: the target, the logic's figures and the carriers."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.log = self._read("run.log")
        self.figures = figures(self.log)
        self.deck = parameters(self._read("run.sp"))
        self.failures = [match.group(0).strip() for match in FAILURE.finditer(self.log)
                         if not FIGURE.match(match.group(0).strip())]
        self.rail = None
        self.carriers, self.levels, self.carrier_error = self._windows()

    def _read(self, name):
        try:
            return (self.folder / name).read_text(errors="replace")
        except OSError:
            return ""

    @property
    def target_ghz(self):
        return self.deck.get("target_ghz")

    @property
    def target_count(self):
        return number(self.figures, "target_count")

    @property
    def divide(self):
        return self.deck.get("divide")

    @property
    def count_hz(self):
        """Carrier of one count: the divider over the window."""
        try:
            return self.deck["divide"] / (self.deck["window"] * self.deck["refns"] * 1e-9)
        except (KeyError, ZeroDivisionError):
            return None

    def window(self, band):
        opened = number(self.figures, f"band{band}_open_ns")
        closed = number(self.figures, f"band{band}_close_ns")
        if opened is None or closed is None:
            return None
        return opened * 1e-9, closed * 1e-9

    def _windows(self):
        """Carrier in Hz and mean levels in V in each window, and the reason if one was not measured."""
        carriers, levels = {}, {}
        path = self.folder / WAVEFORM_FILE
        if not path.exists():
            return carriers, levels, f"{WAVEFORM_FILE} was not written"
        try:
            data = read_wrdata(path, COLUMNS)
        except measure.MeasurementError as error:
            return carriers, levels, str(error)
        t = data["time"]
        first = self.window(0)
        if first is not None:
            before = t < first[0] - self.deck.get("bandwait", 0) * self.deck.get("refns", 0) * 1e-9
            lowest = int(np.argmin(data["vsw"]))
            if before.any():
                self.rail = (float(data["vsw"][before][-1]), float(data["vsw"][lowest]),
                             float(t[lowest]), float(data["vsw"][-1]))
        for band in BANDS:
            window = self.window(band)
            if window is None:
                continue
            try:
                carriers[band] = measure.frequency(t, data["clk"], *window)
            except measure.MeasurementError as error:
                return carriers, levels, f"band {band}: {error}"
            levels[band] = {name: window_mean(t, data[name], *window) for name in LEVELS}
        return carriers, levels, None

    def wall_s(self):
        """From the start of ngspice to the last line of its log."""
        try:
            start = (self.folder / "run.log.cmd").stat().st_mtime
            end = (self.folder / "run.log").stat().st_mtime
        except OSError:
            return None
        return end - start

    def analysis_s(self):
        match = ANALYSIS.search(self.log)
        return float(match.group(1)) if match else None


def nearest(carriers, target_ghz):
    if target_ghz is None or len(carriers) != len(BANDS):
        return None
    return min(BANDS, key=lambda band: abs(carriers[band] - target_ghz * 1e9))


def summary_row(run, model):
    done = number(run.figures, "done_ns")
    chosen = run.figures.get("chosen_band", "not printed")
    expected = nearest(model, run.target_ghz)
    verdict = "no model" if expected is None else ("pass" if chosen == str(expected) else "fail")
    cells = [
        shown(run.target_ghz, "{:.2f}"),
        shown(run.target_count, "{:.0f}"),
        chosen,
        run.figures.get("pin_band", "not measured"),
        shown(nearest(run.carriers, run.target_ghz), "{}"),
        shown(expected, "{}"),
        verdict,
        shown(done, "{:.3f}"),
        run.figures.get("error", "not printed"),
        run.figures.get("outside", "not printed"),
        shown(run.wall_s(), "{:.0f}"),
        shown(run.analysis_s(), "{:.0f}"),
    ]
    return "| " + " | ".join(cells) + " |"


def count_table(run, model):
    lines = ["| Band | Window (ns) | Count | Count - target | Carrier (GHz) | Carrier x window / N "
             "| Model at 0.6 V (GHz) | vsw (V) | g0 (V) | g1 (V) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for band in BANDS:
        window = run.window(band)
        count = number(run.figures, f"band{band}_count")
        carrier = run.carriers.get(band)
        ideal = None
        if carrier is not None and window is not None and run.divide:
            ideal = carrier * (window[1] - window[0]) / run.divide
        span = "not printed" if window is None else f"{window[0] * 1e9:.3f} to {window[1] * 1e9:.3f}"
        offset = None
        if count is not None and run.target_count is not None:
            offset = count - run.target_count
        levels = run.levels.get(band, {})
        means = " | ".join(shown(levels.get(name), "{:.3f}") for name in LEVELS)
        lines.append(f"| {band} | {span} | {shown(count, '{:.0f}')} | {shown(offset, '{:+.0f}')} | "
                     f"{shown(None if carrier is None else carrier / 1e9)} | {shown(ideal, '{:.2f}')} | "
                     f"{shown(model[band] / 1e9 if band in model else None)} | {means} |")
    return lines


def report(runs, signoff_log, model):
    first = runs[0] if runs else None
    lines = [
        "Generated by make search_tt (signoff sim benches/search_tt.toml search_tt at tt; the core "
        "extracted from its layout, the bias and buffer as schematics; rtl/band_search.sv in Icarus "
        "through ngspice's d_cosim).",
        "",
        "# Band-select search on the whole circuit at tt",
        "",
    ]
    if first is not None and first.count_hz:
        deck = first.deck
        lines += [
            "The search of rtl/band_search.sv runs in Icarus inside ngspice, with benches/search_cosim.sv "
            "setting short waits. Its band drives b0 and b1 through dac bridges with 50 ps edges and "
            "the fixture's 1 kohm, and the buffer output (clkp against clkn) reaches its fdiv input "
            "through a d_fdiv divider. vtune is held at 0.6 V by the fixture and hold_vtune is left open. "
            "Each run starts from the operating point with en high, the 120 fC kick and the hold of "
            "benches/hold_start.sp at tt.",
            "",
            "| Setting | Value |",
            "|---|---|",
            f"| Reference | {1 / deck['refns']:.3g} GHz ({deck['refns']:.3g} ns) |",
            f"| Divider N | {deck['divide']:.0f} |",
            f"| Window | {deck['window']:.0f} reference cycles ({deck['window'] * deck['refns']:.4g} ns) |",
            f"| Settle, band wait, read wait | {deck['settle']:.0f}, {deck['bandwait']:.0f} and "
            f"{deck['readwait']:.0f} reference cycles |",
            f"| One count | {first.count_hz / 1e6:.4g} MHz |",
            f"| Adjacent bands (2% at 14 GHz) | {BAND_STEP * 14e9 / first.count_hz:.2g} counts |",
            f"| Run length | {deck['stop_ns']:.4g} ns at a 2 ps step |",
            "",
            "The target in counts is the target carrier times the window over N, rounded. In the "
            "count tables the carrier is measured over the same window from the rising zero crossings "
            "of the buffer output, and the carrier times the window over N is the count it would give "
            "without quantisation. vsw is the rail that feeds the band switch gates and plates, and "
            "g0 and g1 are the switch gates; each is the mean over the window.",
            "",
        ]

    lines += ["## Results", "",
              "| Target (GHz) | Target count | Chosen band | Band at pins | Nearest band by carrier | "
              "Nearest band by model | Search | done (ns) | error | outside | Wall time (s) | "
              "Analysis time (s) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    lines += [summary_row(run, model) for run in runs]
    lines += ["", "The nearest band by carrier uses the carriers measured in the run's windows, and "
              f"the nearest band by model uses the tt carriers at 0.6 V of {BAND_TABLE}, which hold "
              "for a band whose switches have settled. The search passes when the chosen band is the "
              "nearest by model. The wall time runs from the start of ngspice "
              "to the last line of its log, and the two runs shared the machine and ran in parallel. "
              "The analysis time is ngspice's own for the transient.", ""]

    for run in runs:
        lines += [f"## Counts for {shown(run.target_ghz, '{:.2f}')} GHz "
                  f"({shown(run.target_count, '{:.0f}')} counts)", ""]
        lines += count_table(run, model)
        if run.rail is not None:
            rest, lowest, when, end = run.rail
            lines += ["", f"vsw was {rest:.3f} V before the first band change, fell to {lowest:.3f} V "
                      f"at {when * 1e9:.1f} ns and ended at {end:.3f} V."]
        problems = list(run.failures)
        if run.carrier_error:
            problems.append(f"carrier not measured: {run.carrier_error}")
        lines += ["", f"Run folder: {run.folder}.", ""]
        lines += ["Errors and failures in the run:", ""]
        lines += [f"- {problem}" for problem in problems] or ["- none"]
        lines.append("")

    lines += ["## signoff sim", "", "```"]
    lines += [line for line in signoff_log.splitlines() if line.strip()] or ["(no log)"]
    lines += ["```", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gaito.search_tt", description=__doc__)
    parser.add_argument("--run", default="build/search_tt", help="the --out folder of signoff sim")
    parser.add_argument("--log", default="build/search_tt.log", help="the log of signoff sim")
    parser.add_argument("--out", default="runs/search_tt.md")
    args = parser.parse_args(argv)

    folders = sorted((Path(args.run) / "spec" / BENCH).glob("*"))
    runs = sorted((Run(folder) for folder in folders if folder.is_dir()),
                  key=lambda run: -(run.target_ghz or 0))
    try:
        signoff_log = Path(args.log).read_text(errors="replace")
    except OSError:
        signoff_log = ""
    try:
        model = model_carriers()
    except bandtable.InputError as error:
        print(f"search_tt: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(report(runs, signoff_log, model))
    print(f"{args.out}: {len(runs)} runs")
    return 0 if runs else 1


if __name__ == "__main__":
    sys.exit(main())
