"""Datasheet of Gaito from the output folder of a sign-off run (make datasheet)."""

import argparse
import csv
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gaito import measure, plots
from gaito.osc import START_FILE, read_wrdata
from gaito.tuning import PUSH_STEP

EXTRACTED = "extracted core"
SCHEMATIC = "schematic"
MODEL = "model estimate"
ROUTED = "routed logic"
LOGIC = "RTL in Icarus"

# the benches that hold the drawn core use its extraction, the bias benches hold a stand-in
SOURCES = {
    "osc": EXTRACTED, "tune": EXTRACTED, "push": EXTRACTED, "restart": EXTRACTED,
    "powerup": EXTRACTED, "loopgain": EXTRACTED, "tailloop": EXTRACTED,
    "bias_dc": SCHEMATIC, "bias_noise": SCHEMATIC, "bias_kick": SCHEMATIC,
    "pn": MODEL, "model": MODEL,
    "band_search": LOGIC, "band_flow": ROUTED,
}

PORTS = [
    ("vdd", "supply", "1.2 V nominal"),
    ("vss", "supply", "ground"),
    ("iref", "input", "reference current of 50 µA, sunk by the bias block"),
    ("en", "input", "enable, CMOS at vdd, high is on (the bias runs while en is low)"),
    ("b0", "input", "band select bit 0, CMOS at vdd, high switches its capacitor in"),
    ("b1", "input", "band select bit 1, CMOS at vdd, high switches its capacitor in"),
    ("vtune", "input", "tuning voltage"),
    ("clkp", "output", "CML clock, positive"),
    ("clkn", "output", "CML clock, negative"),
]
TOP_CELL = "gaito"

IREF_UA = 50
VTUNE_RANGE = (0.1, 1.1)
BANDS = range(4)

START_CORNERS = ("tt", "slow_cold")
PN_CORNERS = {"tt": ("filter", "plain"), "slow": ("filter",)}
RESONANCE_FIGURES = ("com_resonance_ghz", "com_resonance_to_2f0")
POWERUP_FIGURES = ("bias_settle_us", "startup_ns", "powerup_ns")
RESTART_FIGURE = "vbp_short_mv"
PN_FILE = "pn_terms.csv"
CURVES_FILE = "model_curves.csv"

LOGIC_PORTS = [
    ("clk_ref", "input", "the loop's reference clock, 100 to 200 MHz"),
    ("rst_n", "input", "reset, asserted asynchronously and released synchronously in each clock domain"),
    ("start", "input", "a rising edge starts a search; synchronous to clk_ref, ignored while busy"),
    ("fdiv", "input", "the carrier divided by the loop's divider N (N = 64 gives 200 to 245 MHz)"),
    ("target[15:0]", "input", "the fdiv count that the wanted carrier gives in one window, taken at start"),
    ("band[1:0]", "output", "to b1 and b0; 2 after reset, after an error and while idle after reset"),
    ("hold_vtune", "output", "high while a search runs; the loop holds vtune at 0.6 V"),
    ("busy", "output", "a search runs"),
    ("done", "output", "the last search has ended and band holds its result"),
    ("error", "output", "the last search saw a count below MIN_COUNT and ended on band 2"),
    ("outside", "output", "the last search's target lies beyond the reach of the highest or lowest band"),
]
LOGIC_SOURCE = "rtl/band_search.sv"
LOGIC_PARAMETERS = ("WINDOW", "SETTLE", "BAND_WAIT", "READ_WAIT", "ABOVE_256", "BELOW_256")
SEARCH_FIGURES = ("searches", "failures", "conflicts", "search_us", "unknown_outputs")
FLOW_FIGURES = ("slack_slow_ns", "slack_fast_ns", "violations", "area_um2", "cells")
REFERENCES_HZ = (156.25e6, 200e6)
DIVIDER = 64

# resistance and capacitance of the bias block's filters outside the regulation loop, nominal
# values of cells/bias.spice
VBP_FILTER = (4e6, 20e-12)
VVAR_FILTER = (2e6, 13.5e-12)

TUNING_PLOT = "datasheet_tuning.png"
START_PLOT = "datasheet_startup.png"
PN_PLOT = "datasheet_phase_noise.png"
LAYOUT_PLOT = "layout.png"
LOGIC_PLOT = "band_search.png"


class InputError(Exception):
    """An input of the datasheet is missing, garbled or inconsistent."""


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{what} {path} cannot be read ({error})") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not finite")
    return value


# configuration

@dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    corners: list
    stretch: bool = False
    samples: int = 0
    at: dict = field(default_factory=dict)
    reason: str = ""

    @property
    def source(self):
        return SOURCES[self.bench]

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}{unit}"
        return f"at most {self.maximum:g}{unit}"

    def outside(self, value):
        return ((self.minimum is not None and value < self.minimum)
                or (self.maximum is not None and value > self.maximum))

    def settings(self):
        """Every combination of the row's at settings, as dicts of floats."""
        keys = sorted(self.at)
        choices = [self.at[key] if isinstance(self.at[key], list) else [self.at[key]] for key in keys]
        return [dict(zip(keys, map(float, combination))) for combination in itertools.product(*choices)]


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


def load_toml(root, relative, seen=()):
    """Tables of a configuration and of every file that it includes, included files first."""
    path = Path(root) / relative
    if relative in seen:
        raise InputError(f"{path} includes itself")
    try:
        data = tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    includes = data.get("include", [])
    tables = []
    for include in [includes] if isinstance(includes, str) else includes:
        tables += load_toml(root, include, (*seen, relative))
    return tables + [(path, data)]


def load_config(root, config):
    rows, corners = [], []
    for path, data in load_toml(root, config):
        for entry in data.get("corner", []):
            try:
                passives = ", ".join(f"{key} {entry[key]}" for key in ("res", "cap", "hbt") if key in entry)
                corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["temp"]), passives or "typical"))
            except (KeyError, TypeError, ValueError) as error:
                raise InputError(f"{path}: corner {entry.get('name', '?')} is incomplete ({error})") from None
        for entry in data.get("spec", []):
            rows.append(make_row(path, entry))

    names = [corner.name for corner in corners]
    if not corners:
        raise InputError(f"{config}: no [[corner]] in it or its includes")
    if len(set(names)) != len(names):
        raise InputError(f"{config}: a corner is named twice")
    if not rows:
        raise InputError(f"{config}: no [[spec]] row in it or its includes")
    for row in rows:
        unknown = [corner for corner in row.corners if corner not in names]
        if unknown:
            raise InputError(f"row {row.name}: unknown corner {', '.join(unknown)}")
        row.corners = row.corners or list(names)
    if len({row.name for row in rows}) != len(rows):
        raise InputError(f"{config}: a [[spec]] row is named twice")
    return rows, corners


def make_row(path, entry):
    name = entry.get("name", "?")
    try:
        bench, figure = entry["figure"].split(".", 1)
        row = Row(name=entry["name"], bench=bench, figure=figure,
                  minimum=entry.get("min"), maximum=entry.get("max"), unit=entry.get("unit", ""),
                  about=entry.get("about", ""), corners=list(entry.get("corners", [])),
                  stretch=bool(entry.get("stretch", False)), samples=int(entry.get("samples", 0)),
                  at=dict(entry.get("at", {})), reason=entry.get("reason", ""))
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise InputError(f"{path}: [[spec]] row {name} cannot be read ({error})") from None
    if row.minimum is None and row.maximum is None:
        raise InputError(f"{path}: row {name} has neither min nor max")
    if bench not in SOURCES:
        raise InputError(f"{path}: row {name} uses bench {bench}, whose source (schematic, "
                         f"extracted core or model) gaito.datasheet does not know")
    return row


# pending list

def load_pending(path):
    """Open items as (key, reason) in the order of the file."""
    items = []
    for index, line in enumerate(read_text(path, "pending list").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not re.fullmatch(r"[\w:*.-]+", parts[0]):
            raise InputError(f"{path}:{index}: expected a key and its reason")
        items.append((parts[0], parts[1].strip()))
    return items


def pending_rows(items):
    """Row names that the pending list holds open, under NAME:spec:ROW or as a bare row name."""
    names = set()
    for key, _ in items:
        parts = key.split(":")
        names.add(parts[2] if len(parts) == 3 and parts[1] == "spec" else key)
    return names


# values of the run

@dataclass
class Value:
    row: str
    corner: str
    sample: int
    settings: dict
    folder: str
    value: float


def parse_where(where, corner_names, line):
    words = where.split()
    if not words or words[0] not in corner_names:
        raise InputError(f"{line}: where {where!r} does not start with a corner")
    corner, rest = words[0], words[1:]
    sample, settings = 0, {}
    if rest and rest[0] == "sample":
        if len(rest) != 2 or not rest[1].isdigit():
            raise InputError(f"{line}: where {where!r} has a garbled sample number")
        sample = int(rest[1])
    else:
        for word in rest:
            key, equals, text = word.partition("=")
            if not equals or not key:
                raise InputError(f"{line}: where {where!r} has a garbled setting {word!r}")
            settings[key] = number(text, line)
    return corner, sample, settings, "_".join(words).replace("=", "_")


def load_values(path, rows, corners):
    by_name = {row.name: row for row in rows}
    corner_names = [corner.name for corner in corners]
    text = read_text(path, "values file")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise InputError(f"{path}: the header is not row,where,value,unit,netlist")

    values = []
    for index, fields in enumerate(lines[1:], 2):
        line = f"{path}:{index}"
        if not fields:
            continue
        if len(fields) != 5:
            raise InputError(f"{line}: {len(fields)} fields, expected 5")
        name, where, text_value, unit, netlist = fields
        if name not in by_name:
            raise InputError(f"{line}: unknown row {name!r}")
        if unit != by_name[name].unit:
            raise InputError(f"{line}: unit {unit!r}, the row {name} is in {by_name[name].unit!r}")
        if not netlist:
            raise InputError(f"{line}: no netlist named")
        corner, sample, settings, folder = parse_where(where, corner_names, line)
        values.append(Value(name, corner, sample, settings, folder, number(text_value, line)))
    return values


def expected_runs(row):
    """(corner, sample, settings) of every run that the row is judged on."""
    runs = []
    for corner in row.corners:
        if row.samples:
            runs += [(corner, sample, {}) for sample in range(1, row.samples + 1)]
        else:
            runs += [(corner, 0, settings) for settings in row.settings()]
    return runs


def check_values(rows, values, open_rows, spec_folder):
    """Values of each row, keyed by corner; rows held open may lack theirs."""
    table = {}
    for row in rows:
        own = [value for value in values if value.row == row.name]
        keys = [(value.corner, value.sample, value.settings) for value in own]
        expected = expected_runs(row)
        for key in keys:
            if key not in expected:
                raise InputError(f"values of row {row.name}: a value at {key[0]} that the row does not ask for")
            if keys.count(key) > 1:
                raise InputError(f"values of row {row.name}: two values for the same run at {key[0]}")
        missing = [key for key in expected if key not in keys]
        if own and missing:
            raise InputError(f"values of row {row.name}: no value at {missing[0][0]}")
        if not own and row.name not in open_rows:
            raise InputError(f"values of row {row.name}: not measured, and the row is not held open "
                             f"in the pending list")
        for value in own:
            folder = spec_folder / row.bench / value.folder
            if not folder.is_dir():
                raise InputError(f"row {row.name}: the run folder {folder} is missing")
        table[row.name] = {corner: [value for value in own if value.corner == corner]
                           for corner in row.corners}
    return table


def load_status(path, rows):
    """Status word (met, missed, not measured) of each row from the run's table."""
    lines = [line for line in read_text(path, "table").splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    if header != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        raise InputError(f"{path}: the header is not the sign-off table's")
    if len(lines) < 2 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1].strip()):
        raise InputError(f"{path}: the header has no separator line")
    body = lines[2:]
    if len(body) != len(rows):
        raise InputError(f"{path}: {len(body)} rows, the configuration has {len(rows)}")

    status = {}
    for row, line in zip(rows, body):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] != row.about:
            raise InputError(f"{path}: the line for row {row.name} does not match its description")
        word = next((word for word in ("met", "missed", "not measured") if cells[7].startswith(word)), None)
        if word is None:
            raise InputError(f"{path}: row {row.name} has the unknown status {cells[7]!r}")
        status[row.name] = word
    return status


# bench outputs

def load_tune_ends(path):
    """Carrier in GHz of each band at the two ends of vtune, from a tune run's command.log."""
    printed = dict(re.findall(r"^(\w+) = (\S+)\s*$", read_text(path, "tune log"), re.MULTILINE))
    ends = {}
    for band in BANDS:
        pair = []
        for end in ("0v1", "1v1"):
            name = f"band{band}_ghz_at_{end}"
            if name not in printed:
                raise InputError(f"{path}: {name} is not printed")
            pair.append(number(printed[name], f"{path}: {name}"))
        ends[band] = tuple(pair)
    return ends


def load_curves(path):
    """Carrier in GHz against vtune for each band, from a model run's model_curves.csv."""
    lines = list(csv.reader(read_text(path, "model curves").splitlines()))
    if not lines or lines[0] != ["band", "vtune_v", "freq_ghz"]:
        raise InputError(f"{path}: the header is not band,vtune_v,freq_ghz")
    curves = {}
    for index, fields in enumerate(lines[1:], 2):
        line = f"{path}:{index}"
        if len(fields) != 3 or not fields[0].isdigit() or int(fields[0]) not in BANDS:
            raise InputError(f"{line}: expected a band from 0 to 3, vtune and carrier")
        vtune, freq = number(fields[1], line), number(fields[2], line)
        if not VTUNE_RANGE[0] - 1e-9 <= vtune <= VTUNE_RANGE[1] + 1e-9 or freq <= 0:
            raise InputError(f"{line}: vtune {vtune:g} V or carrier {freq:g} GHz out of range")
        curves.setdefault(int(fields[0]), []).append((vtune, freq))
    for band in BANDS:
        points = sorted(curves.get(band, []))
        if len(points) < 2 or len({vtune for vtune, _ in points}) != len(points):
            raise InputError(f"{path}: band {band} needs two or more distinct vtune points")
        curves[band] = points
    return curves


def load_terms(path, variants):
    """Phase-noise terms at 1 MHz in dBc/Hz, by variant and term, from a pn run's pn_terms.csv."""
    lines = list(csv.reader(read_text(path, "phase-noise terms").splitlines()))
    if not lines or lines[0] != ["variant", "term", "dbc_hz"]:
        raise InputError(f"{path}: the header is not variant,term,dbc_hz")
    terms = {variant: {} for variant in variants}
    for index, fields in enumerate(lines[1:], 2):
        line = f"{path}:{index}"
        if len(fields) != 3 or fields[0] not in ("filter", "plain") or not fields[1]:
            raise InputError(f"{line}: expected a variant (filter or plain), a term and its value")
        if fields[0] not in terms:
            continue
        if fields[1] in terms[fields[0]]:
            raise InputError(f"{line}: term {fields[1]} of {fields[0]} appears twice")
        terms[fields[0]][fields[1]] = number(fields[2], line)
    for variant in variants:
        if not terms[variant]:
            raise InputError(f"{path}: no term of the {variant} variant")
    return terms


def log_figures(path, names, what):
    """The figures named in names, each printed once as 'name = value' in a bench's log."""
    figures = {}
    for line in read_text(path, what).splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in figures:
                raise InputError(f"{path}: {match.group(1)} is printed twice")
            figures[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise InputError(f"{path}: {', '.join(missing)} is missing")
    return figures


def load_resonance(path):
    """com's resonance in GHz and as a share of 2f0, from a pn run's command.log."""
    figures = log_figures(path, RESONANCE_FIGURES, "pn log")
    return figures["com_resonance_ghz"], figures["com_resonance_to_2f0"]


def load_powerup(path):
    """Bias settling (us from the ramp), start-up from en (ns) and from the ramp with en high (us)."""
    figures = log_figures(path, POWERUP_FIGURES, "powerup log")
    return figures["bias_settle_us"], figures["startup_ns"], figures["powerup_ns"] / 1e3


def load_restart(path):
    """vbp's change in mV over restart's 5 ns en-low interval, from a restart run's run.log."""
    return log_figures(path, (RESTART_FIGURE,), "restart log")[RESTART_FIGURE]


def load_start(path):
    data = read_wrdata(path, ("time", "tank"))
    try:
        stamps, amplitudes = measure.envelope(data["time"], data["tank"])
    except measure.MeasurementError as error:
        raise InputError(f"{path}: {error}") from None
    if stamps.size < 2:
        raise InputError(f"{path}: fewer than two whole cycles")
    return stamps, amplitudes


def load_area(path):
    match = re.search(r"^core:\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+um\s*$",
                      read_text(path, "layout log"), re.MULTILINE)
    if not match:
        raise InputError(f"{path}: no line 'core: x0 y0 x1 y1 um'")
    x0, y0, x1, y1 = (number(text, f"{path}: core") for text in match.groups())
    if x1 <= x0 or y1 <= y0:
        raise InputError(f"{path}: the core's box is empty")
    return x1 - x0, y1 - y0


def load_parameters(path):
    """Integer defaults of the logic's parameters named in LOGIC_PARAMETERS."""
    text = read_text(path, "logic source")
    found = {}
    for name in LOGIC_PARAMETERS:
        match = re.search(rf"^\s*parameter\s+int\s+{name}\s*=\s*(\d+)\s*,?\s*(//.*)?$", text, re.MULTILINE)
        if not match:
            raise InputError(f"{path}: no integer parameter {name}")
        found[name] = int(match.group(1))
    return found


def search_cycles(parameters):
    """Reference cycles from the start edge to done: the settling wait, four bands and the decision.

    Each band adds a cycle for its distance and one for the comparison, and the decision takes two.
    """
    band = parameters["BAND_WAIT"] + parameters["WINDOW"] + parameters["READ_WAIT"] + 2
    return 1 + parameters["SETTLE"] + 4 * band + 2


def load_diagram(path):
    match = re.search(r"^```[^\n]*\n(.*?)^```", read_text(path, "readme"), re.MULTILINE | re.DOTALL)
    if not match:
        raise InputError(f"{path}: no block diagram (a fenced block)")
    return match.group(1).rstrip("\n")


def check_ports(path):
    match = re.search(rf"^\.subckt\s+{TOP_CELL}\s+(.*)$", read_text(path, "top netlist"),
                      re.MULTILINE | re.IGNORECASE)
    pins = [pin for pin, _, _ in PORTS]
    if not match or match.group(1).split() != pins:
        raise InputError(f"{path}: the ports of {TOP_CELL} are not {' '.join(pins)}")


# collection

@dataclass
class Sheet:
    run: str
    rows: list
    corners: list
    values: dict
    status: dict
    pending: list
    open_rows: set
    tune: dict
    curves: dict
    starts: dict
    terms: dict
    resonance: dict
    powerup: dict
    restart: dict
    area: tuple
    layout_log: str
    diagram: str
    parameters: dict
    search: dict
    flow: dict


def collect(root, run, config, pending, layout_log, readme, top):
    root = Path(root)
    spec = root / run / "spec"
    if not spec.is_dir():
        raise InputError(f"{spec} is missing; make corners writes it")
    rows, corners = load_config(root, config)
    names = [corner.name for corner in corners]
    for needed in (*START_CORNERS, *PN_CORNERS):
        if needed not in names:
            raise InputError(f"{config}: the plots need the corner {needed}")

    items = load_pending(root / pending)
    open_rows = pending_rows(items)
    values = check_values(rows, load_values(spec / "values.csv", rows, corners), open_rows, spec)
    status = load_status(spec / "table.md", rows)

    tune = {name: load_tune_ends(spec / "tune" / name / "command.log") for name in names}
    curves = {name: load_curves(spec / "model" / name / CURVES_FILE) for name in names}
    starts = {name: load_start(spec / "osc" / name / START_FILE) for name in START_CORNERS}
    terms = {name: load_terms(spec / "pn" / name / PN_FILE, variants) for name, variants in PN_CORNERS.items()}
    resonance = {name: load_resonance(spec / "pn" / name / "command.log") for name in PN_CORNERS}
    powerup = {name: load_powerup(spec / "powerup" / name / "post.log") for name in names}
    restart = {name: load_restart(spec / "restart" / name / "run.log") for name in names}

    check_ports(root / top)
    parameters = load_parameters(root / LOGIC_SOURCE)
    search = log_figures(spec / "band_search" / "tt" / "command.log", SEARCH_FIGURES, "band_search log")
    flow = log_figures(spec / "band_flow" / "tt" / "command.log", FLOW_FIGURES, "band_flow log")
    return Sheet(parameters=parameters, search=search, flow=flow, run=str(run), rows=rows, corners=corners, values=values, status=status, pending=items,
                 open_rows=open_rows, tune=tune, curves=curves, starts=starts, terms=terms, resonance=resonance, powerup=powerup,
                 restart=restart,
                 area=load_area(root / layout_log), layout_log=str(layout_log),
                 diagram=load_diagram(root / readme))


# markdown

def fmt(value):
    return f"{value:.5g}"


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


def cell(row, values):
    if not values:
        return ""
    numbers = [value.value for value in values]
    if len(numbers) == 1:
        text = fmt(numbers[0])
    else:
        text = f"{fmt(min(numbers))} to {fmt(max(numbers))}"
        if row.samples:
            text += f" ({len(numbers)} samples)"
    return f"**{text}**" if any(row.outside(figure) for figure in numbers) else text


def run_folders(row, by_corner):
    folders = sorted({value.folder for values in by_corner.values() for value in values},
                     key=lambda name: [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)])
    if not folders:
        return ""
    if row.samples:
        return f"`{row.bench}/{folders[0]}` to `{folders[-1]}`"
    if len(row.corners) == 1:
        return ", ".join(f"`{row.bench}/{folder}`" for folder in folders)
    corner_names = sorted(row.corners, key=len, reverse=True)
    suffixes = []
    for folder in folders:
        corner = next(name for name in corner_names if folder.startswith(name))
        if folder[len(corner):] not in suffixes:
            suffixes.append(folder[len(corner):])
    return ", ".join(f"`{row.bench}/<corner>{suffix}`" for suffix in suffixes)


def status_text(sheet, row):
    text = sheet.status[row.name]
    if row.stretch:
        text += " (stretch)"
    if row.name in sheet.open_rows:
        text += ", open"
    return f"**{text}**" if text.startswith("missed") else text


def time_constant_us(rc):
    return rc[0] * rc[1] * 1e6


def filter_parts(rc):
    return f"{rc[0] / 1e6:g} MΩ and {rc[1] * 1e12:g} pF"


def temperature_pairs(corners):
    """(colder, hotter) pairs of corners that differ in temperature alone."""
    return [(cold, hot) for cold in corners for hot in corners if cold.temp < hot.temp
            and (cold.process, cold.vdd, cold.passives) == (hot.process, hot.vdd, hot.passives)]


def row_notes(sheet, corners):
    """Paragraphs beside the rows whose figure a user could read too widely."""
    names = {row.name for row in sheet.rows}
    out = []
    if "enable_kick" in names:
        kick = {name: values[0].value for name, values in sheet.values["enable_kick"].items() if values}
        ratios = [sheet.restart[name] / kick[name] for name in corners if kick.get(name)]
        out.append(f"The row enable_kick injects 25 fC into vbp of the bias block beside a stand-in of the core's "
                   f"tail ({SCHEMATIC}, bias_kick). That charge is assumed, not what an enable couples in the "
                   f"whole circuit, where starting and stopping the core moves the tail device's drain, whose "
                   f"swing the tail device's gate-drain capacitance couples into vbp. The restart bench "
                   f"({EXTRACTED}, `restart/<corner>/run.log` of make corners) prints the whole circuit's step "
                   f"as {RESTART_FIGURE}: vbp's change from en falling, after 10 ns with en high, to en rising "
                   f"5 ns later"
                   + (f". It is {min(ratios):.1f} to {max(ratios):.1f} times the row's step." if ratios else "."))
        lines = []
        if kick:
            lines.append(("vbp step for 25 fC into the bias, stand-in core (row enable_kick, mV)",
                          *(f"{kick[name]:.2f}" if name in kick else "" for name in corners)))
        lines.append(("vbp change over restart's 5 ns of en low, whole circuit (mV)",
                      *(f"{sheet.restart[name]:.2f}" for name in corners)))
        out.append(table(["figure", *corners], lines))
    if "pushing" in names:
        out.append(f"The row pushing is the settled change of the carrier with the supply. The push bench "
                   f"({EXTRACTED}) takes the carrier at two supplies {PUSH_STEP * 1e3:.0f} mV apart, each with "
                   f"the hold of the tail regulation settled and vbp at its operating point for that supply, so "
                   f"the figure holds for supply changes slower than vbp's filter ({filter_parts(VBP_FILTER)}, "
                   f"a corner near {1e3 / (2 * math.pi * time_constant_us(VBP_FILTER)):.0f} kHz). vbp is "
                   f"filtered outside the regulation loop, so the regulation does not correct a faster supply "
                   f"change: the tail current then follows the supply, and the carrier moves more than the row "
                   f"says. No bench of the sign-off measures pushing above that corner.")
    return out


def temperature_note(sheet):
    """How far the bands move with temperature, and what that asks of the search."""
    drift = []
    for cold, hot in temperature_pairs(sheet.corners):
        shifts = [(sheet.tune[cold.name][band][end] - sheet.tune[hot.name][band][end]) * 1e3
                  for band in BANDS for end in (0, 1)]
        sizes = [abs(shift) for shift in shifts]
        drift.append(f"between {cold.name} and {hot.name} ({cold.process}, {cold.vdd:g} V, {cold.temp:g} and "
                     f"{hot.temp:g} °C) the ends of the bands' spans differ by {min(sizes):.0f} to "
                     f"{max(sizes):.0f} MHz" + (f", every one lower at {hot.temp:g} °C"
                                                 if all(shift > 0 for shift in shifts) else ""))
    return ("A band picked at one temperature need not hold the target at another. The bands move with "
            "temperature" + (f": {'; '.join(drift)} ({EXTRACTED}, tune bench, see Tuning)" if drift else "")
            + ". A target near the edge of the picked band's 0.1 to 1.1 V span can leave it as the "
            "temperature moves, and the loop then rails vtune and loses lock, so the search is run again "
            "after the temperature has moved.")


def render(sheet, run_command):
    corners = [corner.name for corner in sheet.corners]
    nominal = next((corner for corner in sheet.corners if corner.name == "tt"), sheet.corners[0])
    vdd = [corner.vdd for corner in sheet.corners]
    temp = [corner.temp for corner in sheet.corners]
    width, height = sheet.area
    out = []

    out.append("# Gaito datasheet")
    out.append(f"This file is generated by `make datasheet` (gaito/datasheet.py) from the sign-off run in "
               f"{sheet.run} that `make corners` writes ({run_command}), and must not be edited by hand. "
               f"Every figure below comes from that run unless the text says otherwise.")

    out.append("## Description")
    out.append("Gaito is a 14 GHz LC voltage-controlled oscillator hard IP on IHP SG13G2, built from sg13_lv "
               "devices at 1.2 V, which clocks the half-rate serializer of a 28 Gb/s optical-link "
               "transmitter. A complementary cross-coupled NMOS/PMOS pair drives a differential tank, which "
               "is tuned by AC-coupled inversion-mode varactors and a 2-bit cap_cmim band bank. The pair's "
               "current comes from a PMOS tail source through a tail filter (Hegazi, Sjöland and Abidi, "
               "\"A filtering technique to lower LC oscillator phase noise\", IEEE Journal of Solid-State "
               "Circuits, December 2001): a capacitor on the tail node and a series coil to the pair's common "
               "node (com), meant to resonate with com near twice the carrier. A CML buffer delivers the "
               "differential clock.")
    out.append("The PMOS pair's wells sit on their own node (vnw), a fixed fraction of a tail level of the bias "
               "block, which biases the pair's sources about 0.25 V forward of their wells for headroom at the "
               "slow corners. com still holds more capacitance than the tail coil was sized for, so the "
               "filter resonates " + " and ".join(
                   f"at {ghz:.1f} GHz at {name} ({share:.2f} of 2f0)" for name, (ghz, share) in sheet.resonance.items())
               + " (pn bench, .ac run of com's impedance, model estimate). The leading noise terms of this "
               "circuit act at the offset itself, and the filter does not lower its phase noise against a "
               "plain tail capacitor (see Phase noise and the row tail_filter).")
    out.append("The tank and tail coils are lumped models outside the drawn core, because the kit has no "
               "inductor model. The drawn core contains the pairs, the varactors, the band bank, the tail "
               "device and the tail-filter capacitor.")

    out.append("## Block diagram")
    out.append("```\n" + sheet.diagram + "\n```")

    out.append("## Ports")
    out.append(f"The top cell is `{TOP_CELL}` in cells/gaito.spice, with its ports in the order of the table.")
    out.append(table(["pin", "type", "description"], PORTS))
    out.append("A high band bit switches its capacitor into the tank, so band code 3 (b1 and b0 high) is the "
               "lowest band and code 0 the highest.")

    out.append("## Operating conditions")
    out.append(table(["condition", "minimum", "nominal", "maximum", "unit"], [
        ("supply vdd", f"{min(vdd):g}", f"{nominal.vdd:g}", f"{max(vdd):g}", "V"),
        ("temperature", f"{min(temp):g}", f"{nominal.temp:g}", f"{max(temp):g}", "°C"),
        ("reference current into iref (sunk)", "", f"{IREF_UA:g}", "", "µA"),
        ("vtune", f"{VTUNE_RANGE[0]:g}", "", f"{VTUNE_RANGE[1]:g}", "V"),
    ]))
    out.append("Every figure is simulated at the corners below in ngspice with the kit's corner models.")
    out.append(table(["corner", "process", "vdd (V)", "temperature (°C)", "passives and HBT"],
                     [(corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", corner.passives)
                      for corner in sheet.corners]))

    out.append("## Performance")
    out.append(f"The table holds every row of the sign-off configuration with its limit and its value at "
               f"each corner. Run folders are under {sheet.run}/spec/. The source says which netlist made "
               f"the figure:")
    out.append(f"- {EXTRACTED}: the core extracted from its layout (capacitance only), with the bias and "
               f"buffer as schematics.\n"
               f"- {SCHEMATIC}: the bias block as a schematic, with a stand-in of the core's regulated parts.\n"
               f"- {MODEL}: a model estimate, not a transient result.\n"
               f"- {LOGIC}: the band-select search's RTL in its testbench.\n"
               f"- {ROUTED}: the band-select search as the stock flow routes it.")
    out.append("A value in bold misses its limit, and a row marked open is held in the pending list "
               "(see Open items). A stretch row is printed and gates nothing. An empty cell is a corner at "
               "which the row is not stated.")
    lines = []
    for row in sheet.rows:
        by_corner = sheet.values[row.name]
        cells = [cell(row, by_corner.get(name, [])) for name in corners]
        if not any(by_corner.values()):
            cells = ["not measured" if name in row.corners else "" for name in corners]
        lines.append((f"`{row.name}`", row.limit(), *cells, status_text(sheet, row), row.source,
                      run_folders(row, by_corner)))
    out.append(table(["row", "limit", *corners, "status", "source", "run"], lines))

    out.append("The rows are defined as follows.")
    lines = []
    for row in sheet.rows:
        conditions = []
        if row.at:
            conditions.append(", ".join(f"{key} {value}" for key, value in sorted(row.at.items())))
        if row.samples:
            conditions.append(f"{row.samples} mismatch samples")
        if row.reason:
            conditions.append(f"{', '.join(row.corners)} only, because {row.reason}")
        lines.append((f"`{row.name}`", f"`{row.bench}.{row.figure}`", row.about, "; ".join(conditions)))
    out.append(table(["row", "figure", "definition", "conditions"], lines))
    out += row_notes(sheet, corners)

    out.append("## Tuning")
    out.append("The band bits select one of four overlapping bands, and vtune (0.1 to 1.1 V) tunes the carrier "
               "inside the band. The shaded strip of the plot is the range of 13.6 to 14.4 GHz that the bands "
               "must cover at every corner.")
    out.append(f"![Carrier against vtune for the four bands at each corner]({TUNING_PLOT})")
    out.append(f"*Carrier against vtune. Lines are the model's curves ({MODEL}, model bench, "
               f"`model/<corner>/{CURVES_FILE}`), and circles are the tune bench's transistor transients at "
               f"both ends of vtune ({EXTRACTED}, `tune/<corner>/command.log`), all from make corners.*")
    lines = [(f"{band}", *(f"{sheet.tune[name][band][0]:.3f} to {sheet.tune[name][band][1]:.3f}"
                           for name in corners)) for band in BANDS]
    out.append("The tune bench's carrier in GHz at vtune 0.1 and 1.1 V is:")
    out.append(table(["band", *corners], lines))

    out.append("## Start-up")
    out.append("The oscillation builds up from the tank's noise after en rises. Start-up is measured from the "
               "en edge to 90% of the final tank amplitude, and the plot shows the fastest typical case "
               "beside the slowest corner at the nominal setting (band 2, vtune 0.6 V).")
    out.append(f"![Tank amplitude after enable]({START_PLOT})")
    out.append(f"*Differential peak amplitude of the tank, cycle by cycle, at "
               f"{' and '.join(START_CORNERS)} ({EXTRACTED}, osc bench of make corners, "
               f"{' and '.join(f'`osc/{name}/{START_FILE}`' for name in START_CORNERS)}).*")

    out.append("## Power-up")
    settle = max(values[0] for values in sheet.powerup.values())
    out.append("The bias runs whenever the supply is up, and while en is low it presets the hold of the tail "
               "regulation to a tail level of its own, so the first enable after power-up starts the "
               "oscillation as any later one does. The sequence is: ramp the supply with en low, wait until "
               f"the bias has settled ({settle:.0f} µs from the start of the ramp at the slowest corner), then "
               "raise en. An en held high through the ramp also starts the core, but the carrier then moves "
               "while vbp settles through its filter.")
    out.append("The carrier does not settle with the oscillation. Every en edge, the first after power-up as "
               "any later one, moves vbp (see the row enable_kick under Performance) and, through the "
               "varactors, vvar. Both return only through their filters outside the regulation loop, vbp "
               f"with a time constant of {time_constant_us(VBP_FILTER):.0f} µs ({filter_parts(VBP_FILTER)}) "
               f"and vvar with {time_constant_us(VVAR_FILTER):.0f} µs ({filter_parts(VVAR_FILTER)}), the bias "
               "block's nominal values. The carrier settles with them, most of the way within about 100 µs of "
               "each en edge (a little over one of vbp's time constants) and the rest over a few more. A band "
               "search or a lock check made within that time works on a carrier that is still moving, and a "
               "target near the edge of the picked band's reach can leave it, so either waits at least about "
               "100 µs after en or tracks the drift. No bench of the sign-off follows the carrier over that "
               "time.")
    out.append(f"The powerup bench ({EXTRACTED}, `powerup/<corner>/post.log` of make corners) ramps the supply "
               "from an all-zero state in 10 µs, with the reference, the logic pins and vtune following it. The "
               "bias settling time is the time from the start of the ramp after which vbp, vvar, vbr and the "
               "hold all stay within 1 mV of their final values.")
    out.append(table(["figure", *corners], [
        ("bias settling from the start of the ramp (µs)", *(f"{sheet.powerup[name][0]:.0f}" for name in corners)),
        ("start-up from the en edge after it (ns)", *(f"{sheet.powerup[name][1]:.2f}" for name in corners)),
        ("90% amplitude from the start of the ramp, en high throughout (µs)",
         *(f"{sheet.powerup[name][2]:.0f}" for name in corners)),
    ]))

    out.append("## Phase noise")
    variants = [(name, variant) for name, names in PN_CORNERS.items() for variant in names]
    out.append(f"The phase noise at 1 MHz offset is an estimate from the impulse sensitivity function "
               f"and .noise, never a transient result. The plot and the table give its terms in dBc/Hz at "
               f"{' and '.join(PN_CORNERS)}. The filter variant is the circuit as built, and the plain "
               f"variant, estimated at tt only, replaces the tail filter by a plain tail capacitor.")
    out.append(f"![Phase-noise terms at 1 MHz offset]({PN_PLOT})")
    out.append(f"*Phase-noise terms at 1 MHz offset ({MODEL}, pn bench of make corners, "
               f"{' and '.join(f'`pn/{name}/{PN_FILE}`' for name in PN_CORNERS)}).*")
    term_names = []
    for name, variant in variants:
        term_names += [term for term in sheet.terms[name][variant] if term not in term_names]
    lines = [(term, *(fmt(sheet.terms[name][variant][term]) if term in sheet.terms[name][variant] else ""
                      for name, variant in variants)) for term in term_names]
    out.append(table(["term", *(f"{name}, {variant}" for name, variant in variants)], lines))

    out.append("## Band-select search")
    parameters = sheet.parameters
    cycles = search_cycles(parameters)
    out.append(f"A frequency-locked loop outside the IP first picks the band and then closes on vtune. The "
               f"band-select search ({LOGIC_SOURCE}, synthesisable SystemVerilog) picks the band. It is "
               f"clocked by the loop's reference and placed beside the oscillator, outside the drawn core.")
    out.append(table(["port", "direction", "description"], LOGIC_PORTS))
    out.append(table(["parameter", "default", "meaning"], [
        ("WINDOW", parameters["WINDOW"], "reference cycles over which each band's fdiv edges are counted"),
        ("SETTLE", parameters["SETTLE"], "reference cycles from hold_vtune rising to the first band, which "
                                         "the loop must bring vtune to 0.6 V in"),
        ("BAND_WAIT", parameters["BAND_WAIT"], "reference cycles from a band change to its window"),
        ("READ_WAIT", parameters["READ_WAIT"], "reference cycles from a window's close to reading its count"),
        ("MIN_COUNT", "WINDOW / 2", "a count below it ends the search on band 2 with error raised"),
        ("ABOVE_256, BELOW_256", f"{parameters['ABOVE_256']}, {parameters['BELOW_256']}",
         "outside is raised for a target above the highest count by more than ABOVE_256/256 of it, or "
         "below the lowest by more than BELOW_256/256 of it"),
    ]))
    out.append(f"On a start edge the search takes target, raises busy and hold_vtune, and waits SETTLE cycles "
               f"for the loop to bring vtune from wherever a previous lock left it to 0.6 V. The loop must "
               f"settle within 10 mV in that time (a first-order hold with a time constant up to "
               f"{parameters['SETTLE'] * 5e-3 / math.log(50):.2f} µs at 200 MHz). For each band in turn it "
               f"then sets band, waits BAND_WAIT cycles, counts fdiv edges over WINDOW cycles and reads the "
               f"count READ_WAIT cycles after the window closes. It keeps the band whose count is nearest the "
               f"target, sets band to it, lowers hold_vtune and busy, and raises done. A search takes "
               f"{cycles} reference cycles, " + " and ".join(
                   f"{cycles / hz * 1e6:.1f} µs at {hz / 1e6:g} MHz" for hz in REFERENCES_HZ) + ".")
    out.append("The carrier settles with vbp and vvar over about 100 µs after each enable (see Power-up), so "
               "the loop starts a search at least that long after an en edge or tracks the drift.")
    out.append("The fdiv edges are counted in Gray code in fdiv's own domain, gated by the window enable "
               "through a two-flop synchroniser, and the reference domain reads the count through another "
               "with no handshake, so a stopped fdiv cannot hang the search. A count below MIN_COUNT (fdiv "
               "stopped, the oscillator off, the divider held in reset) ends the search on band 2 with error "
               "raised, and a target beyond the outer bands ends on the nearest band with outside raised. A "
               "reset in the middle of a search returns every output to its reset value at once.")
    out.append(temperature_note(sheet))
    lines = []
    for name in corners:
        mids = sorted(float(np.interp(0.6, *zip(*sheet.curves[name][band]))) for band in BANDS)
        step = min(high - low for low, high in zip(mids, mids[1:]))
        counts = [step * 1e9 * parameters["WINDOW"] / (DIVIDER * hz) for hz in REFERENCES_HZ]
        lines.append((name, f"{step * 1e3:.0f}", *(f"{value:.1f}" for value in counts),
                      f"{200 / min(counts):.1f}"))
    out.append(f"The count of a window is f0 · WINDOW / (N · f_ref), and its error is at most ±2 counts "
               f"(quantisation and the synchroniser). The target is the wanted carrier's count, rounded. With "
               f"N = {DIVIDER} the smallest step between adjacent bands at mid-tune ({MODEL}, model bench) is:")
    out.append(table(["corner", "smallest band step (MHz)",
                      *(f"counts at {hz / 1e6:g} MHz" for hz in REFERENCES_HZ), "count error in % of the step"],
                     lines))
    search, flow = sheet.search, sheet.flow
    out.append(f"The testbench (benches/band_search_tb.sv in Icarus) drives the logic from a behavioural "
               f"oscillator built on the model's band table (benches/band_table.txt, written by make model), "
               f"with the reference at 156.25 and 200 MHz. It runs 41 targets over 13.6 to 14.4 GHz at each "
               f"corner, again with every band moved by a fixed-seed random amount of up to ±3%, each from "
               f"vtune at 0.1 and at 1.1 V, and the cases of defined behaviour above. A search fails when the "
               f"chosen band's span at 0.1 to 1.1 V misses a target that another band's span holds, or when "
               f"it ends on a band other than the nearest at mid-tune by more than twice the count error. "
               f"The flow is the kit's stock OpenROAD flow at the kit's slow and fast libraries, with a 5% "
               f"derate (make flow).")
    out.append(table(["figure", "value", "source", "run"], [
        ("searches", f"{search['searches']:.0f}", LOGIC, "`band_search/tt/command.log`"),
        ("failed searches (limit 0)", f"**{search['failures']:.0f}**" if search["failures"] else "0", LOGIC,
         "`band_search/tt/command.log`"),
        ("of those, searches that no band could pass", f"{search['conflicts']:.0f}", LOGIC,
         "`band_search/tt/command.log`"),
        ("longest search (µs)", f"{search['search_us']:.2f}", LOGIC, "`band_search/tt/command.log`"),
        ("outputs unknown after reset (limit 0)", f"{search['unknown_outputs']:.0f}", LOGIC,
         "`band_search/tt/command.log`"),
        ("worst setup and hold slack at slow (ns, limit 0)", f"{flow['slack_slow_ns']:.3f}", ROUTED,
         "`band_flow/tt/command.log`"),
        ("worst setup and hold slack at fast (ns, limit 0)", f"{flow['slack_fast_ns']:.3f}", ROUTED,
         "`band_flow/tt/command.log`"),
        ("routing, DRC and antenna violations (limit 0)", f"{flow['violations']:.0f}", ROUTED,
         "`band_flow/tt/command.log`"),
        ("die area (µm²)", f"{flow['area_um2']:.0f}", ROUTED, "`band_flow/tt/command.log`"),
        ("cells", f"{flow['cells']:.0f}", ROUTED, "`band_flow/tt/command.log`"),
    ]))
    out.append(f"![The routed band-select search]({LOGIC_PLOT})")
    out.append(f"*The band-select search as the flow routes it ({ROUTED}, make flow), not part of the sign-off "
               f"run.*")

    out.append("## Layout and area")
    out.append(f"The drawn core measures {width:.2f} × {height:.2f} µm ({width * height:.0f} µm²). The box is "
               f"the one that Magic reports when `make layout` draws the core ({sheet.layout_log}), "
               f"not a figure of the sign-off run. The coils are outside it.")
    out.append(f"![Layout of the core]({LAYOUT_PLOT})")
    out.append(f"*The drawn core as `make layout` draws it from the kit's device generators, not part of "
               f"the sign-off run.*")

    out.append("## Open items")
    rows = [(f"`{key}`", reason) for key, reason in sheet.pending if ":" in key]
    parts = [(f"`{key}`", reason) for key, reason in sheet.pending if ":" not in key]
    if not sheet.pending:
        out.append("The pending list is empty.")
    else:
        out.append("The IP is not signed off while any item of the pending list is open. The items below are "
                   "copied from that list as they stand.")
    if rows:
        out.append("Rows and checks held open:")
        out.append(table(["item", "reason"], rows))
    if parts:
        out.append("Parts not built and other open items:")
        out.append(table(["item", "reason"], parts))
    return "\n\n".join(out) + "\n"


# plots

def draw(sheet, folder):
    folder = Path(folder)
    corners = [corner.name for corner in sheet.corners]
    plots.tuning(folder / TUNING_PLOT, corners, sheet.curves, sheet.tune, VTUNE_RANGE)
    plots.startup(folder / START_PLOT, sheet.starts)
    plots.phase_noise(folder / PN_PLOT, sheet.terms)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gaito.datasheet", description=__doc__)
    parser.add_argument("--root", default=".", help="project root; the paths below are relative to it")
    parser.add_argument("--run", default="build/corners", help="output folder of signoff run")
    parser.add_argument("--config", default="signoff/gaito.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--layout-log", default="build/layout/magic.log")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--top", default="cells/gaito.spice")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)

    root = Path(args.root)
    out = root / args.out
    try:
        sheet = collect(root, args.run, args.config, args.pending, args.layout_log, args.readme, args.top)
        if not (out.parent / LAYOUT_PLOT).is_file():
            raise InputError(f"{out.parent / LAYOUT_PLOT} is missing; make layout draws it")
        if not (out.parent / LOGIC_PLOT).is_file():
            raise InputError(f"{out.parent / LOGIC_PLOT} is missing; make flow draws it")
        text = render(sheet, f"signoff run {args.config} --out {args.run}")
        draw(sheet, out.parent)
    except (InputError, measure.MeasurementError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"datasheet: wrote {out} and its plots from {root / args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
