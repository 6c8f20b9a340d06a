"""Frequency model of the Gaito tank, from block simulations at the corner.

The carrier is that of the differential tank coil (inductance L, series
resistance R) across the sum of the capacitances that each part of the circuit
puts on one side of the tank:

    f = sqrt(1 / (L C) - (R / L)^2) / (2 pi),  C = C_side / 2

Each part is measured in its own block simulation with the design's sizes (the
table DEVICES), driven differentially with the tank's own swing, as the
quadrature current at the carrier over the swing. The swing comes from the
model too: the pairs' negative conductance balances the tank's loss.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gaito import measure, netlist as joined, ngspice, phasenoise, tuning
from gaito.osc import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP_CELL = ROOT / "cells" / "gaito.spice"
COIL_CELL = ROOT / "cells" / "coils.spice"
FIXTURE = ROOT / "benches" / "whole_circuit.sp"

# device sizes of cells/core.spice, node names as in the cell
DEVICES = {
    # cross-coupled pairs
    "xmpp": "outp outn com vnw sg13_lv_pmos w=60u l=0.13u ng=15",
    "xmpn": "outn outp com vnw sg13_lv_pmos w=60u l=0.13u ng=15",
    "xmnp": "outp outn vss vss sg13_lv_nmos w=24u l=0.2u ng=6",
    "xmnn": "outn outp vss vss sg13_lv_nmos w=24u l=0.2u ng=6",
    # tail and its replica
    "xmtail": "td vbp vdd vdd sg13_lv_pmos w=640u l=0.3u ng=40",
    "xmrep": "rd vbr vdd vdd sg13_lv_pmos w=32u l=0.3u ng=2",
    "xctf": "tail vdd cap_cmim w=36u l=36u",
    # varactor branch
    "xccp": "outp gvp cap_cmim w=15.2u l=15.2u",
    "xccn": "outn gvn cap_cmim w=15.2u l=15.2u",
    "xrbp": "gvp vvar vss rppd w=0.5u l=5.6u b=0",
    "xrbn": "gvn vvar vss rppd w=0.5u l=5.6u b=0",
    "xvarp": "vtune gvp vtune vss sg13_lv_nmos w=20u l=0.35u ng=10",
    "xvarn": "vtune gvn vtune vss sg13_lv_nmos w=20u l=0.35u ng=10",
    # band bit 0
    "xc0p": "outp a0 cap_cmim w=5.2u l=5.2u",
    "xc0n": "outn c0 cap_cmim w=5.2u l=5.2u",
    "xsw0": "a0 g0 c0 vss sg13_lv_nmos w=20u l=0.13u ng=8",
    "xr0a": "a0 b0n vss rhigh w=0.5u l=7u b=0",
    "xr0c": "c0 b0n vss rhigh w=0.5u l=7u b=0",
    # band bit 1
    "xc1p": "outp a1 cap_cmim w=7.2u l=7.2u",
    "xc1n": "outn c1 cap_cmim w=7.2u l=7.2u",
    "xsw1": "a1 g1 c1 vss sg13_lv_nmos w=40u l=0.13u ng=16",
    "xr1a": "a1 b1n vss rhigh w=0.5u l=7u b=0",
    "xr1c": "c1 b1n vss rhigh w=0.5u l=7u b=0",
}
# n-well diode of the pmos pair, from cells/gaito.spice
WELL = {"xwell": "vnw vss ddnwpsub w=26u l=6u"}

PAIRS = ("xmpp", "xmpn", "xmnp", "xmnn")
VARACTOR = ("xccp", "xccn", "xrbp", "xrbn", "xvarp", "xvarn")
BAND = {bit: (f"xc{bit}p", f"xc{bit}n", f"xsw{bit}", f"xr{bit}a", f"xr{bit}c") for bit in (0, 1)}
TANK_NETS = ("outp", "outn")
BRANCH_NETS = {"varactor": ("gvp", "gvn"), 0: ("a0", "c0"), 1: ("a1", "c1")}
BIAS_NETS = ("vvar", "vsw", "vbn", "vcmb", "vnw")

# drive and grids
DRIVE_HZ = 14e9
AMPLITUDES = (0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55)  # V peak on each side
VTUNES = tuple(round(0.1 + 0.05 * step, 2) for step in range(21))
BANDS = range(4)
RUN_NS = 4.0
STEP_PS = 1.0
MEASURED_CYCLES = 14
SAMPLES_PER_CYCLE = 128
# the tank's common-mode capacitance, where the pairs' block lets its mean level float
COMMON_MODE_F = 1e-12

CURVES_FILE = "model_curves.csv"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class BlockError(measure.MeasurementError):
    """A block simulation gave no usable result."""


# netlist text

def spice_number(text):
    """Value of a SPICE number such as 15f, 0.5u or 1.39e-15."""
    match = NUMBER.match(str(text).strip().lower())
    if not match:
        raise BlockError(f"{text!r} is not a SPICE number")
    value, suffix = match.groups()
    return float(value) * SUFFIXES.get(suffix, 1.0)


def split_device(line):
    """Nodes, model and parameters of an instance line's text after its name."""
    fields = line.split(";", 1)[0].split()
    params = dict(field.split("=", 1) for field in fields if "=" in field)
    plain = [field for field in fields if "=" not in field]
    if len(plain) < 2:
        raise ValueError(f"{line!r} holds no nodes and model")
    return plain[:-1], plain[-1], params


def instance(name, rename, suffix, table=DEVICES):
    """Instance line of a table device with its nodes renamed for a block deck.

    Nodes missing from rename keep their name, except vss, which becomes 0.
    """
    nodes, model, params = split_device(table[name])
    nodes = [rename.get(node, "0" if node == "vss" else node) for node in nodes]
    sizes = " ".join(f"{key}={value}" for key, value in params.items())
    return f"{name}{suffix} {' '.join(nodes)} {model} {sizes}"


def cell_lines(text, cell):
    """Lines of subckt cell in text, continuations joined, comments dropped."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    return lines


def capacitors(text, cell):
    """Plain capacitors (net, net, farad) of subckt cell."""
    found = []
    for line in cell_lines(text, cell):
        fields = line.split()
        if fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise BlockError(f"capacitor line {line!r} is cut short")
        found.append((fields[1].lower(), fields[2].lower(), spice_number(fields[3])))
    return found


def coil_parameters(text):
    """Inductance (H), series resistance (ohm) and terminal capacitance (F) of tank_coil."""
    params = {}
    for line in cell_lines(text, "tank_coil"):
        if line.lower().startswith(".param"):
            params.update(field.split("=", 1) for field in line.split()[1:])
    try:
        return {key: spice_number(params[key]) for key in ("lt", "rs", "cterm")}
    except KeyError as error:
        raise BlockError(f"tank_coil sets no {error.args[0]}") from None


def side_capacitance(caps, skip=()):
    """Capacitance on one side of the tank from capacitors on outp and outn.

    A capacitor between outp and outn counts twice on each side, as the two
    ends swing in opposition; one to any other net counts once, since those
    nets hold still at the carrier. Capacitors to a net in skip belong to a
    block deck. The two sides are averaged.
    """
    total = 0.0
    for first, second, value in caps:
        ends = {first, second}
        if ends & set(skip):
            continue
        if ends == set(TANK_NETS):
            total += 4 * value
        elif ends & set(TANK_NETS):
            total += value
    return total / 2


def branch_capacitors(caps, branch):
    """Capacitors of the extracted core that a block deck of branch takes in.

    Each capacitor goes to exactly one deck: the varactor's when it touches
    gvp or gvn, else the first band bit whose plate nets it touches.
    """
    order = ["varactor", 0, 1]
    taken = []
    for cap in caps:
        ends = set(cap[:2])
        home = next((name for name in order if ends & set(BRANCH_NETS[name])), None)
        if home == branch:
            taken.append(cap)
    return taken


def wiring_lines(caps, rename, suffix):
    lines = []
    for count, (first, second, value) in enumerate(caps):
        ends = [rename.get(node, "0") for node in (first, second)]
        if ends[0] == ends[1]:
            continue
        lines.append(f"cw{count}{suffix} {ends[0]} {ends[1]} {value:.6g}")
    return lines


# equations

def carrier(inductance, capacitance, resistance=0.0):
    """Carrier in Hz of a coil with series resistance across a capacitance.

    The phase of the tank's impedance is zero at omega^2 = 1/(L C) - (R/L)^2.
    """
    for name, value in (("inductance", inductance), ("capacitance", capacitance)):
        if not math.isfinite(value) or value <= 0:
            raise BlockError(f"{name} {value!r} is not positive")
    if not math.isfinite(resistance) or resistance < 0:
        raise BlockError(f"resistance {resistance!r} is negative")
    square = 1 / (inductance * capacitance) - (resistance / inductance) ** 2
    if square <= 0:
        raise BlockError("the coil's resistance leaves the tank no resonance")
    return math.sqrt(square) / (2 * math.pi)


def coil_conductance(coil, freq):
    """Loss of the coil as a conductance on one side, in S.

    The differential coil with R in series has a parallel resistance of
    (omega L)^2 / R, and each side sees half of it.
    """
    omega = 2 * math.pi * freq
    return 2 * coil["rs"] / (omega * coil["lt"]) ** 2


def tank_frequency(parts, coil):
    """Carrier in Hz of the tank coil across parts, a dict of capacitances (F) on one side.

    The coil's own terminal capacitance must be among the parts.
    """
    side = sum(parts.values())
    return carrier(coil["lt"], side / 2, coil["rs"])


def fundamental(t, current, amplitude, freq=DRIVE_HZ, cycles=MEASURED_CYCLES):
    """Conductance (S) and capacitance (F) of a block driven with amplitude sin(omega t).

    current flows from the drive into the block. The fundamental is taken over
    the last cycles whole periods of the record.
    """
    t, current = measure.waveform(t, current)
    amplitude = float(amplitude)
    if not amplitude > 0:
        raise BlockError(f"drive amplitude {amplitude!r} is not positive")
    period = 1 / freq
    start = t[-1] - cycles * period
    if start < t[0] - 1e-18:
        raise BlockError(
            f"record of {(t[-1] - t[0]) * 1e9:.4g} ns holds fewer than {cycles} cycles")
    grid = start + np.arange(cycles * SAMPLES_PER_CYCLE) * period / SAMPLES_PER_CYCLE
    sampled = np.interp(grid, t, current)
    phase = 2 * math.pi * freq * grid
    in_phase = 2 * float(np.mean(sampled * np.sin(phase)))
    quadrature = 2 * float(np.mean(sampled * np.cos(phase)))
    return in_phase / amplitude, quadrature / (2 * math.pi * freq * amplitude)


# block decks

def bias_deck(hold):
    """Operating point of the bias cell on the bench reference, en high."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = joined.for_benches()
    lines = ["gaito model block, bias operating point",
             f".include {header}",
             f".include {netlist}",
             tuning.expand(".include $ROOT/benches/reference.sp"),
             "vsup vdd 0 {vdd}",
             "ibase nr 0 50u",
             "xref vdd nr iref reference_mirror",
             "xbias vdd 0 iref vdd sense rep vbr vbp vvar vbn vcmb vsw vnw bias",
             # the regulation holds rep and its sense input at the mean tail voltage
             f"vsense sense 0 {hold:.6f}",
             f"vrep rep 0 {hold:.6f}",
             ".control",
             "op",
             *(f"let {name}_v = v({name})" for name in BIAS_NETS),
             "let sink_a = i(vrep)",
             *(f"echo \"{name} = $&{name}_v\"" for name in BIAS_NETS),
             "echo \"sink = $&sink_a\"",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def read_bias(folder):
    """Bias voltages (V) and the replica sink's current (A) from the bias deck's log."""
    try:
        text = (folder / "bias.log").read_text()
    except OSError as error:
        raise BlockError(f"bias.log: cannot be read ({error})") from None
    values = {}
    for name in (*BIAS_NETS, "sink"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BlockError(f"bias.log: {name} is missing or repeated")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BlockError(f"bias.log: {name} is not a number: {found[0]!r}") from None
    values["sink"] = -values["sink"]
    if not 0 < values["sink"] < 1e-3:
        raise BlockError(f"bias.log: replica sink current {values['sink']:.4g} A is implausible")
    for name in BIAS_NETS:
        if not 0 < values[name] < 2:
            raise BlockError(f"bias.log: {name} at {values[name]:.4g} V is implausible")
    return values


def fixture_lines(bias):
    """Corner supply and the bias cell's outputs as sources."""
    return ["vsup vdd 0 {vdd}", *(f"v{name} {name} 0 {bias[name]:.6f}" for name in BIAS_NETS)]


def drive_lines(suffix, common="0"):
    return [f"vp{suffix} p{suffix} {common} sin(0 {{amp}} {DRIVE_HZ:.6g})",
            f"vn{suffix} n{suffix} {common} sin(0 {{-amp}} {DRIVE_HZ:.6g})"]


def deck(title, body, copies, name):
    """Deck text that sweeps the drive amplitude and writes one file per amplitude.

    Each copy's column is the mean of its two sides' drive currents, taken
    into the block.
    """
    header = os.environ["SIGNOFF_HEADER"]
    netlist = joined.for_benches()
    columns = [f"i{suffix}" for suffix in copies]
    lines = [f"gaito model block, {title}",
             f".include {header}",
             f".include {netlist}",
             f".param amp={AMPLITUDES[0]}",
             *body,
             ".option method=gear reltol=1e-4",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "save " + " ".join(f"i(vp{suffix}) i(vn{suffix})" for suffix in copies)]
    for index, amplitude in enumerate(AMPLITUDES):
        lines += [f"alterparam amp={amplitude}",
                  "reset",
                  f"tran {STEP_PS:g}p {RUN_NS:g}n 0 {STEP_PS:g}p",
                  *(f"let i{suffix} = (i(vn{suffix}) - i(vp{suffix})) / 2" for suffix in copies),
                  f"wrdata {name}_{index}.txt {' '.join(columns)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def varactor_deck(caps, bias):
    body = fixture_lines(bias)
    for index, vtune in enumerate(VTUNES):
        suffix = f"_{index}"
        rename = {"outp": f"p{suffix}", "outn": f"n{suffix}", "gvp": f"gp{suffix}",
                  "gvn": f"gn{suffix}", "vtune": f"t{suffix}", "vvar": "vvar"}
        body += [f"vt{suffix} t{suffix} 0 {vtune}", *drive_lines(suffix)]
        body += [instance(name, rename, suffix) for name in VARACTOR]
        body += wiring_lines(caps, rename, suffix)
    copies = [f"_{index}" for index in range(len(VTUNES))]
    return deck("varactor branch against vtune", body, copies, "varactor"), copies


def band_deck(caps, bias):
    """Both band bits, on (gate at vsw, plates at vss) and off (gate at vss, plates at vsw)."""
    body = fixture_lines(bias)
    copies = []
    for bit in (0, 1):
        for state in (0, 1):
            suffix = f"_{bit}{state}"
            plate, far = BRANCH_NETS[bit]
            rename = {"outp": f"p{suffix}", "outn": f"n{suffix}", plate: f"a{suffix}",
                      far: f"c{suffix}", f"g{bit}": "vsw" if state else "0",
                      f"b{bit}n": "0" if state else "vsw"}
            body += drive_lines(suffix)
            body += [instance(name, rename, suffix) for name in BAND[bit]]
            body += wiring_lines(caps[bit], rename, suffix)
            copies.append(suffix)
    return deck("band bits on and off", body, copies, "band"), copies


def replica_ratio():
    """Tail current over replica current, from the two devices' widths at one length."""
    _, _, tail = split_device(DEVICES["xmtail"])
    _, _, replica = split_device(DEVICES["xmrep"])
    if tail["l"] != replica["l"]:
        raise BlockError("the tail and its replica differ in length")
    return spice_number(tail["w"]) / spice_number(replica["w"])


def pairs_deck(bias):
    """Cross-coupled pairs on the tail network, fed with the replica's current times the ratio.

    The drive floats on a common-mode node, so the pairs find their own mean
    level, and com swings freely at twice the carrier as in the tank.
    """
    suffix = "_0"
    rename = {"outp": f"p{suffix}", "outn": f"n{suffix}", "com": "com"}
    body = fixture_lines(bias)
    body += drive_lines(suffix, "cm")
    body += [f"ccm cm 0 {COMMON_MODE_F:.6g}",
             *(instance(name, rename, "") for name in PAIRS),
             instance("xwell", {}, "", WELL),
             "xtailcoil tail com tail_coil",
             instance("xctf", {"tail": "tail"}, ""),
             f"itail vdd tail {bias['sink'] * replica_ratio():.6g}"]
    return deck("cross-coupled pairs in oscillation", body, [suffix], "pairs"), [suffix]


def fixture_load():
    """The buffer's load lines of the whole-circuit fixture."""
    lines = FIXTURE.read_text().splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("* load")), None)
    if start is None:
        raise SystemExit(f"{FIXTURE}: holds no load section")
    return [line for line in lines[start + 1:] if line.strip() and not line.startswith("*")]


def buffer_deck(bias):
    suffix = "_0"
    body = fixture_lines(bias) + [".param dv=0", *drive_lines(suffix),
                                  f"xbuf vdd 0 vdd p{suffix} n{suffix} clkp clkn vbn vcmb buffer",
                                  *fixture_load()]
    return deck("buffer input through its coupling capacitors", body, [suffix], "buffer"), [suffix]


def read_block(folder, name, copies):
    """Conductance and capacitance of each copy at each amplitude, arrays of shape (copies, amplitudes)."""
    conductance = np.zeros((len(copies), len(AMPLITUDES)))
    capacitance = np.zeros_like(conductance)
    columns = [f"i{suffix}" for suffix in copies]
    for index, amplitude in enumerate(AMPLITUDES):
        path = folder / f"{name}_{index}.txt"
        with measure.blame(path.name):
            data = read_wrdata(path, ("time", *columns))
            # a transient that gives up early still leaves a file, so its end is checked
            if data["time"][-1] < RUN_NS * 1e-9 * (1 - 1e-6):
                raise BlockError(
                    f"the record stops at {data['time'][-1] * 1e9:.4g} ns, not {RUN_NS:g} ns")
            for row, column in enumerate(columns):
                conductance[row, index], capacitance[row, index] = fundamental(
                    data["time"], data[column], amplitude)
    if not (np.isfinite(conductance).all() and np.isfinite(capacitance).all()):
        raise BlockError(f"{name}: a fundamental is not finite")
    return conductance, capacitance


# characteristics

@dataclass
class Tank:
    """Block results at one corner, each an array over AMPLITUDES (varactor: VTUNES by AMPLITUDES).

    Capacitances are in F and conductances in S, on one side of the tank.
    """

    varactor_c: np.ndarray
    varactor_g: np.ndarray
    band_c: dict
    band_g: dict
    pairs_c: np.ndarray
    pairs_g: np.ndarray
    buffer_c: np.ndarray
    buffer_g: np.ndarray
    coil: dict
    route: float
    wiring: float


def characterise(folder, netlist_text, hold):
    """Run the block decks in folder one after another and collect a Tank."""
    caps = capacitors(netlist_text, "core")
    own = {name: branch_capacitors(caps, name) for name in BRANCH_NETS}
    branch_nets = [net for nets in BRANCH_NETS.values() for net in nets]

    ngspice.run(folder, "bias", bias_deck(hold))
    bias = read_bias(folder)

    text, copies = varactor_deck(own["varactor"], bias)
    ngspice.run(folder, "varactor", text)
    varactor_g, varactor_c = read_block(folder, "varactor", copies)

    text, copies = band_deck(own, bias)
    ngspice.run(folder, "band", text)
    band_g, band_c = read_block(folder, "band", copies)
    states = [(bit, state) for bit in (0, 1) for state in (0, 1)]

    text, copies = pairs_deck(bias)
    ngspice.run(folder, "pairs", text)
    pairs_g, pairs_c = read_block(folder, "pairs", copies)

    text, copies = buffer_deck(bias)
    ngspice.run(folder, "buffer", text)
    buffer_g, buffer_c = read_block(folder, "buffer", copies)

    route = side_capacitance(capacitors(TOP_CELL.read_text(), "gaito"))
    return Tank(varactor_c=varactor_c, varactor_g=varactor_g,
                band_c=dict(zip(states, band_c)), band_g=dict(zip(states, band_g)),
                pairs_c=pairs_c[0], pairs_g=pairs_g[0],
                buffer_c=buffer_c[0], buffer_g=buffer_g[0],
                coil=coil_parameters(COIL_CELL.read_text()),
                route=route, wiring=side_capacitance(caps, branch_nets))


def _at(values, amplitude):
    if not AMPLITUDES[0] <= amplitude <= AMPLITUDES[-1]:
        raise BlockError(
            f"swing {amplitude:.4g} V lies outside the characterised {AMPLITUDES[0]} to {AMPLITUDES[-1]} V")
    return float(np.interp(amplitude, AMPLITUDES, values))


def _varactor(table, vtune, amplitude):
    if not VTUNES[0] - 1e-9 <= vtune <= VTUNES[-1] + 1e-9:
        raise BlockError(f"vtune {vtune:.4g} V lies outside {VTUNES[0]} to {VTUNES[-1]} V")
    column = [_at(row, amplitude) for row in table]
    return float(np.interp(vtune, VTUNES, column))


def bits(band):
    if band not in BANDS:
        raise BlockError(f"band {band!r} is not 0 to 3")
    return band & 1, band >> 1


def tank_parts(tank, band, vtune, amplitude):
    """Capacitance (F) on one side of the tank, by part."""
    bit0, bit1 = bits(band)
    return {
        "varactor": _varactor(tank.varactor_c, vtune, amplitude),
        "band0": _at(tank.band_c[(0, bit0)], amplitude),
        "band1": _at(tank.band_c[(1, bit1)], amplitude),
        "pairs": _at(tank.pairs_c, amplitude),
        "buffer": _at(tank.buffer_c, amplitude),
        "coil_terminal": tank.coil["cterm"],
        "route": tank.route,
        "wiring": tank.wiring,
    }


def tank_conductance(tank, band, vtune, amplitude, freq):
    """Net conductance (S) on one side of the tank, negative while the pairs win."""
    bit0, bit1 = bits(band)
    return (_varactor(tank.varactor_g, vtune, amplitude)
            + _at(tank.band_g[(0, bit0)], amplitude)
            + _at(tank.band_g[(1, bit1)], amplitude)
            + _at(tank.pairs_g, amplitude)
            + _at(tank.buffer_g, amplitude)
            + coil_conductance(tank.coil, freq))


def swing(tank, band, vtune, freq=DRIVE_HZ):
    """Peak swing (V) on one side at which the pairs' conductance balances the tank's loss."""
    net = np.array([tank_conductance(tank, band, vtune, amplitude, freq) for amplitude in AMPLITUDES])
    if net[0] >= 0:
        raise measure.NotOscillating(
            f"band {band}, {vtune:.3g} V: the pairs do not overcome the tank's loss "
            f"at {AMPLITUDES[0]} V")
    crossing = np.flatnonzero((net[:-1] < 0) & (net[1:] >= 0))
    if crossing.size == 0:
        raise BlockError(
            f"band {band}, {vtune:.3g} V: the swing exceeds the characterised {AMPLITUDES[-1]} V")
    index = crossing[0]
    low, high = AMPLITUDES[index], AMPLITUDES[index + 1]
    return low - net[index] * (high - low) / (net[index + 1] - net[index])


def operating_point(tank, band, vtune, rounds=3):
    """Carrier (Hz), swing (V peak a side) and parts of the tank at band and vtune.

    The coil's loss depends on the carrier, so the two are found together.
    """
    freq = DRIVE_HZ
    for _ in range(rounds):
        amplitude = swing(tank, band, vtune, freq)
        parts = tank_parts(tank, band, vtune, amplitude)
        freq = tank_frequency(parts, tank.coil)
    return freq, amplitude, parts


def curves(tank):
    """Rows (band, vtune, carrier in GHz) over every band and VTUNES."""
    return [(band, vtune, operating_point(tank, band, vtune)[0] / 1e9)
            for band in BANDS for vtune in VTUNES]


def write_curves(path, rows):
    lines = ["band,vtune_v,freq_ghz"]
    lines += [f"{band},{vtune:.2f},{freq:.5f}" for band, vtune, freq in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# phase noise

@dataclass(frozen=True)
class NoiseInputs:
    """What the phase-noise estimate needs, as the pn bench measures it.

    The weighted densities are cycle means of (h i)^2 in (rad/s)^2/Hz: tank at
    f0 with each tank node's sensitivity less its mean, low at the offset with
    the means, tail at 2 f0 with the tail's sensitivity less its mean. The
    current densities are in A^2/Hz and the voltage densities in V^2/Hz at the
    offset. Each gain is the carrier's change in Hz per ampere or volt at the
    place where its noise enters: tail_gain for a current into the tail
    device's drain, switch_gain for a current through the en switch from that
    drain to the tail node.
    """

    tank: float
    low: float
    tail: float
    tail_current: float
    tail_gain: float
    switch_current: float
    switch_gain: float
    kvtune: float
    vtune: float
    kgate: float
    gate: float
    vvar: float


def phase_noise_terms(inputs, offset_hz=1e6):
    """Each term of the estimate in dBc/Hz at offset_hz.

    The tail node's sensitivity less its mean catches the tail's noise near
    2 f0; the tail device's and the en switch's noise at the offset act
    through their own gains instead, so neither is counted twice. The gate's
    density holds vvar and the two Rb, which tune half the tank each, so Rb's
    share is the gate's less vvar's.
    """
    if inputs.gate <= inputs.vvar:
        raise BlockError("the varactor gates are quieter than vvar")
    terms = {
        "tank": phasenoise.isf_term(inputs.tank, offset_hz),
        "tank_low": phasenoise.isf_term(inputs.low, offset_hz),
        "tail": phasenoise.isf_term(inputs.tail, offset_hz),
        "core_current": phasenoise.fm_term(inputs.tail_gain, inputs.tail_current, offset_hz),
        "en_switch": phasenoise.fm_term(inputs.switch_gain, inputs.switch_current, offset_hz),
        "vtune": phasenoise.fm_term(inputs.kvtune, inputs.vtune, offset_hz),
        "rb": phasenoise.fm_term(inputs.kgate, inputs.gate - inputs.vvar, offset_hz),
        "vvar": phasenoise.fm_term(inputs.kgate, inputs.vvar, offset_hz),
    }
    return {name: phasenoise.dbc(value) for name, value in terms.items()}


def phase_noise(inputs, offset_hz=1e6):
    """Single-sideband phase noise in dBc/Hz, the power sum of the terms."""
    return phasenoise.total_dbc(phase_noise_terms(inputs, offset_hz).values())


# bench

def transient(folder, vdd, temp):
    """Carrier (Hz) and swing (V peak a side) of the whole circuit at the nominal setting.

    One run with the settled hold of the nominal die at this setting.
    """
    band, vtune = measure.NOMINAL_SETTING
    bench = tuning.Bench(folder, tuning.TANK)
    hold = tuning.hold_guess(vdd, temp)
    name, data = bench.simulate("whole", band, vtune, 0.0, tuning.REFERENCE_A, hold)
    with measure.blame(name):
        settled = measure.require_oscillation(data["time"], data["tank"])
        freq = measure.settled_frequency(data["time"], data["tank"])
    return freq, settled.amplitude / 2


def bench(folder, vdd, temp):
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        netlist_text = netlist.read_text()
    except OSError as error:
        raise BlockError(f"{netlist}: cannot be read ({error})") from None
    hold = tuning.hold_guess(vdd, temp)

    tank = characterise(folder, netlist_text, hold)
    write_curves(folder / CURVES_FILE, curves(tank))
    model, amplitude, parts = operating_point(tank, *measure.NOMINAL_SETTING)
    measured, measured_amplitude = transient(folder, vdd, temp)

    figures = {
        "freq_error_pct": f"{abs(model - measured) / measured * 100:.3f}",
        "model_ghz": f"{model / 1e9:.4f}",
        "transient_ghz": f"{measured / 1e9:.4f}",
        "model_swing_v": f"{amplitude:.4f}",
        "transient_swing_v": f"{measured_amplitude:.4f}",
    }
    figures.update({f"{part}_ff": f"{value * 1e15:.2f}" for part, value in parts.items()})
    figures["tank_side_ff"] = f"{sum(parts.values()) * 1e15:.2f}"
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gaito.model", description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if name not in os.environ:
            raise SystemExit(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    return measure.report("model", lambda: bench(folder, vdd, temp))


if __name__ == "__main__":
    sys.exit(main())
