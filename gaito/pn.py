"""Command bench pn: the phase-noise estimate at 1 MHz from impulses and .noise.

The estimate is a model figure. ngspice's devices are silent in transient, so
the impulse sensitivity comes from twin transients with charge impulses, the
device noise from .noise at bias points frozen across the cycle, and the two
are combined in gaito.phasenoise. The low-frequency noise currents of the
tail device and the en switch reach the carrier through the transfers of dc
currents injected where they enter.
"""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from gaito import isf, measure, model, netlist as joined, ngspice, phasenoise, tuning
from gaito.osc import read_wrdata
from gaito.tuning import COIL_OHM, KICK_C, expand, hold_guess

OFFSET_HZ = 1e6

# transients: gear at 2 ps, which reads the carrier about 1% low but keeps the twins' step
# sequences alike; the ideal lc known-answer test runs at the same step
STEP_S = 2e-12
# every run starts with the 120 fC kick and measures its last 3 ns. With the pair's wells forward
# biased and the fourfold tail the envelope at tt still fell by 1.14% over 3 to 6 ns, more than
# measure allows, so the settle runs are 8 ns long. The impulses start at 5 ns, since at 3 ns the
# envelope still fell by 1.1 to 1.8% over the last nanosecond of the lead (make corners).
SETTLE_STOP_S = 8e-9
SETTLE_RUNS = 6
SETTLE_TOLERANCE = 0.2e-3
PLAIN_HOLD_SHIFT = -0.022
LEAD_S = 5e-9
# gaps, rounded to whole cycles. In make corners with gaps of 1.2 and 1.8 ns, a tank impulse's
# shift 1.1 ns after it was within 1% of its value at 1.2 ns (tt and slow); the tail node's own
# shift, which settles with Ctf and the pairs' common-mode conductance, was within 3.7% of its
# value at 1.8 ns after 1.3 ns and within 0.3% after 1.7 ns. A remainder passes to the next
# impulse, of opposite sign, so the tail's mean sensitivity reads about twice the remainder low,
# which the estimate does not use (the tail term takes the sensitivity less its mean).
GAP_S = {"outp": 1.1e-9, "outn": 1.1e-9, "tail": 1.5e-9}
# the twins' half-difference wobbles by up to about 0.8 mrad at slow from their step sequences;
# 20 fC on the tail node moved the phase by at most 14.6 mrad there, too little to clear the
# settling check, so the tail takes 40 fC, four times a tank node's charge
CHARGE = {"outp": 10e-15, "outn": 10e-15, "tail": 40e-15}

# tuning gains, each from one run against the settled run
VTUNE_STEP = 0.02
# vvar sits behind 2 Mohm, so 10 nA moves it about 20 mV
VVAR_CURRENT = 10e-9

# steps of both signs: the hold, and dc currents where the low-frequency noise currents enter
HOLD_STEP = 4e-3
INJECTION_A = 20e-6
TD_LEAST_SHARE = 0.05
# the carrier's drift is checked between the step runs' last two 1.5 ns windows, with the push
# bench's bound. With the pair's wells on their own bias the carrier at tt still rose by 1.6 to
# 2.2 MHz between the windows ending at 4.5 and 6 ns, and by 1.0 MHz between those ending at 6 and
# 7.5 ns, so the step runs are 7.5 ns long.
STEP_STOP_S = 7.5e-9
STEP_SPAN_S = 1.5e-9

# forcing at the bias points: ports are shorted by voltage sources, other nodes with state are
# held through 1 kH, which is open at 1 MHz and above
PORTS = {"outp": "xdut.outp", "outn": "xdut.outn", "tail": "xdut.tail", "td": "xdut.xcore.td"}
HELD = ["xdut.com", "xdut.xcore.gvp", "xdut.xcore.gvn", "xdut.xcore.a0", "xdut.xcore.c0",
        "xdut.xcore.a1", "xdut.xcore.c1", "xdut.xbuf.gp", "xdut.xbuf.gn", "xdut.xbias.hold"]
HOLDING_HENRY = 1e3

TANK = ("v(xdut.outp) - v(xdut.outn)", ("v(xdut.outp)", "v(xdut.outn)"))
# the operating point with en high is balanced, so the tune bench's kick across the tank (the
# whole-circuit fixture's kickq) starts the oscillation near its settled swing


def node_column(node):
    return "n_" + node.replace(".", "_")


class Circuit:
    """Whole-circuit decks for one variant of the tail: "filter", or "plain" with the tail coil shorted."""

    def __init__(self, folder, variant, header, netlist, band, vtune):
        self.folder = Path(folder)
        self.variant = variant
        self.band, self.vtune = band, vtune
        fixture = expand(".include $ROOT/cells/gaito.spice\n.include $ROOT/benches/whole_circuit.sp")
        td, tail = PORTS["td"], PORTS["tail"]
        lines = [f"gaito phase noise, {variant} tail", f".include {header}", f".include {netlist}",
                 *fixture.splitlines(), ".param ivvar=0", "ivvar 0 xdut.vvar dc {ivvar}",
                 # injections: into td, through the en switch from td to tail, common mode on the tank
                 ".param itd=0 iswitch=0 itank=0",
                 f"iinjtd 0 {td} dc {{itd}}",
                 f"iinjsw {td} {tail} dc {{iswitch}}",
                 f"iinjp 0 {PORTS['outp']} dc {{itank/2}}",
                 f"iinjn 0 {PORTS['outn']} dc {{itank/2}}"]
        if variant == "plain":
            # the same ctf straight on com, the coil shorted by a source that also reads the core current
            lines.append("vplain xdut.tail xdut.com 0")
        elif variant != "filter":
            raise ValueError(f"unknown variant {variant!r}")
        self.body = [*lines, ".option method=gear reltol=1e-4"]
        self.held = [node for node in HELD if not (variant == "plain" and node == "xdut.com")]

    def probes(self):
        probes = {"carrier": TANK, "vvar": ("v(xdut.vvar)", ("v(xdut.vvar)",))}
        if self.variant == "filter":
            probes["core"] = (f"(v(xdut.tail) - v(xdut.com)) / {COIL_OHM}", ("v(xdut.tail)", "v(xdut.com)"))
        else:
            probes["core"] = ("i(vplain)", ("i(vplain)",))
        for node in [*PORTS.values(), *self.held]:
            probes[node_column(node)] = (f"v({node})", (f"v({node})",))
        return probes

    def settings(self, hold, vtune_step=0.0, ivvar=0.0, itd=0.0, iswitch=0.0, itank=0.0):
        return [f"alterparam band={self.band}", f"alterparam vtune={self.vtune + vtune_step:.4f}",
                "alterparam enref=1", f"alterparam vhold={hold:.6f}", f"alterparam ivvar={ivvar:.4g}",
                f"alterparam itd={itd:.4g}", f"alterparam iswitch={iswitch:.4g}",
                f"alterparam itank={itank:.4g}", f"alterparam kickq={KICK_C:.4g}", "reset"]

    def run(self, name, hold, stop=SETTLE_STOP_S, **changes):
        return isf.transient(self.folder, f"{self.variant}_{name}", self.body,
                             self.settings(hold, **changes), stop, STEP_S, self.probes())

    def twins(self, node, times, frequency, hold):
        stop = times[-1] + GAP_S[node]
        return isf.twins(self.folder, f"{self.variant}_isf_{node}", self.body,
                         self.settings(hold), PORTS[node], times, CHARGE[node], stop, STEP_S, TANK,
                         frequency)


# steady state

def steady(name, data):
    t, carrier = data["time"], data["carrier"]
    with measure.blame(name):
        frequency = measure.settled_frequency(t, carrier)
        return {"frequency": frequency,
                "amplitude": measure.settled_amplitude(t, carrier),
                "core": measure.cycle_mean(t, carrier, data["core"]),
                "vvar": measure.cycle_mean(t, carrier, data["vvar"]),
                "tail": measure.cycle_mean(t, carrier, data[node_column(PORTS["tail"])])}


def stepped(name, data):
    """Carrier in Hz and mean core current in A of a step run, refused when its carrier drifts."""
    t, carrier = data["time"], data["carrier"]
    with measure.blame(name):
        frequency = measure.steady_carrier(t, carrier, span=STEP_SPAN_S)
        core = measure.cycle_mean(t, carrier, data["core"], span=STEP_SPAN_S)
    return frequency, core


def step_pair(circuit, name, hold, step, parameter):
    """Changes of the carrier (Hz) and core current (A) from -step to +step.

    parameter is "hold" or one of the injected currents (itd, iswitch, itank).
    """
    points = []
    for sign, suffix in ((-1, "minus"), (1, "plus")):
        run = f"{name}_{suffix}"
        if parameter == "hold":
            data = circuit.run(run, hold + sign * step, stop=STEP_STOP_S)
        else:
            data = circuit.run(run, hold, stop=STEP_STOP_S, **{parameter: sign * step})
        points.append(stepped(f"{circuit.variant}_{run}", data))
    (f_minus, core_minus), (f_plus, core_plus) = points
    return f_plus - f_minus, core_plus - core_minus


def injection(circuit, name, hold, parameter, least_share=0.0):
    """Carrier change in Hz/A and core-current change per ampere of a current injected both ways.

    A share of the injected current below least_share reaching the core is refused.
    """
    carrier, core = step_pair(circuit, name, hold, INJECTION_A, parameter)
    share = core / (2 * INJECTION_A)
    if abs(share) < least_share:
        raise measure.WaveformError(
            f"{circuit.variant}: {name}: {share:.3g} of the injected current reached the core, "
            f"less than {least_share:.3g}")
    return carrier / (2 * INJECTION_A), share


def common_mode_gain(outp, outn):
    """Carrier change in Hz/A for a dc current split equally over the tank nodes.

    outp and outn are the nodes' sensitivities in rad/C on equal phases. A dc
    current moves the phase at the mean sensitivity's rate, so the carrier moves
    by that rate over 2 pi.
    """
    outp, outn = np.asarray(outp, dtype=float), np.asarray(outn, dtype=float)
    if outp.ndim != 1 or outp.shape != outn.shape or outp.size == 0 or not np.isfinite([*outp, *outn]).all():
        raise measure.WaveformError("the tank nodes' sensitivities are not two equal, finite series")
    return float(np.mean(outp) + np.mean(outn)) / 2 / (2 * math.pi)


def settle(circuit, start):
    """Hold of the tail regulation at which the mean tail voltage equals it, and that run."""
    hold = round(start, 6)
    history = []
    for count in range(1, SETTLE_RUNS + 1):
        data = circuit.run(f"settle{count}", hold)
        point = steady(f"{circuit.variant}_settle{count}", data)
        history.append((hold, point["tail"]))
        following = measure.next_hold(history, SETTLE_TOLERANCE)
        if following is None:
            return hold, data, point
        hold = round(following, 6)
    raise measure.NotOscillating(
        f"{circuit.variant}: the tail hold did not settle within {SETTLE_TOLERANCE * 1e3:.3g} mV "
        f"in {SETTLE_RUNS} transients")


def bias_points(data, nodes, count=phasenoise.PHASES, cycles=3):
    """Node voltages at count phases of the carrier, averaged over the last cycles."""
    t = data["time"]
    rising = isf.fine_crossings(t, data["carrier"])
    if rising.size < cycles + 1:
        raise measure.NotOscillating("too few cycles for the bias points")
    points = {}
    for node in nodes:
        values = np.zeros(count)
        for start, stop in zip(rising[-cycles - 1:-1], rising[-cycles:]):
            values += np.interp(start + (stop - start) * np.arange(count) / count, t, data[node_column(node)])
        points[node] = values / cycles
    return points


# noise at the bias points

def en_switch_devices(netlist):
    """Instance names inside the core whose gate is enb: the en switch fingers."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+core\s.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise measure.WaveformError(f"{netlist}: no core subcircuit")
    names = []
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and fields[2] == "enb" and {fields[1], fields[3]} == {"td", "tail"}:
            names.append(fields[0].lower())
    if not names:
        raise measure.WaveformError(f"{netlist}: the en switch between td and tail was not found")
    return names


def forcing_lines(circuit, points, index, ports_open=False):
    lines = []
    for name, node in PORTS.items():
        value = points[node][index]
        if ports_open:
            lines += [f"vport_{name} fport_{name} 0 dc {value:.6f}",
                      f"lport_{name} fport_{name} {node} {HOLDING_HENRY:g}"]
        else:
            lines += [f"vport_{name} {node} 0 dc {value:.6f}",
                      f"hport_{name} iport_{name} 0 vport_{name} 1"]
    for number, node in enumerate(circuit.held):
        lines += [f"vheld{number} fheld{number} 0 dc {points[node][index]:.6f}",
                  f"lheld{number} fheld{number} {node} {HOLDING_HENRY:g}"]
    return lines


def noise_deck(circuit, points, weights, hold, frequency, switch):
    """One deck: .noise at every bias point, printed as 'noise NAME INDEX value' lines."""
    first = forcing_lines(circuit, points, 0)
    body = [*circuit.body, *first,
            "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k",
            "etank1 sum_tank tank_mid iport_outp 0 0", "etank2 tank_mid 0 iport_outn 0 0",
            "etail1 sum_tail tail_mid iport_tail 0 0", "etail2 tail_mid 0 iport_td 0 0",
            f"elow1 sum_low low_mid iport_outp 0 {weights['low_outp']:.6e}",
            f"elow2 low_mid 0 iport_outn 0 {weights['low_outn']:.6e}",
            "egate1 gate_cm gate_mid xdut.xcore.gvp 0 0.5", "egate2 gate_mid 0 xdut.xcore.gvn 0 0.5"]
    control = [f"alterparam enref=1", f"alterparam vhold={hold:.6f}", "reset"]
    ports = list(PORTS)
    for index in range(phasenoise.PHASES):
        for name in ports:
            control.append(f"alter vport_{name} dc={points[PORTS[name]][index]:.6f}")
        for number, node in enumerate(circuit.held):
            control.append(f"alter vheld{number} dc={points[node][index]:.6f}")
        control += [f"alter etank1 gain={weights['tank_outp'][index]:.6e}",
                    f"alter etank2 gain={weights['tank_outn'][index]:.6e}",
                    f"alter etail1 gain={weights['tail'][index]:.6e}",
                    f"alter etail2 gain={weights['tail'][index]:.6e}"]
        runs = [("tank", "v(sum_tank)", frequency), ("tail", "v(sum_tail)", 2 * frequency),
                ("low", "v(sum_low)", OFFSET_HZ)]
        for name, output, at in runs:
            control += [f"noise {output} vnin lin 1 {at:.6e} {at:.6e}",
                        f"echo \"noise {name} {index} $&onoise_spectrum\""]
        control += [f"noise v(iport_td) vnin lin 1 {OFFSET_HZ:.6e} {OFFSET_HZ:.6e} 1",
                    f"echo \"noise td {index} $&onoise_spectrum\""]
        for device in switch:
            vector = f"onoise_n.xdut.xcore.{device}.nsg13_lv_pmos"
            control.append(f"echo \"noise switch {index} $&{vector}\"")
        # the tuning path barely depends on the phase, so one bias point serves
        if index == 0:
            for name, output in (("gate", "v(gate_cm)"), ("vtune", "v(vtune)"), ("vvar", "v(xdut.vvar)")):
                control += [f"noise {output} vnin lin 1 {OFFSET_HZ:.6e} {OFFSET_HZ:.6e}",
                            f"echo \"noise {name} {index} $&onoise_spectrum\""]
        control.append("destroy all")
    return [*body, ".control", *control, ".endc", ".end"]


NOISE_LINE = re.compile(r"^noise (\w+) (\d+) (\S+)\s*$")


def read_noise(text):
    """Densities by name and bias point, in (unit)^2/Hz."""
    values = {}
    for line in text.splitlines():
        match = NOISE_LINE.match(line.strip())
        if match:
            name, index, value = match.groups()
            try:
                density = float(value) ** 2
            except ValueError:
                raise measure.WaveformError(f"noise {name} {index}: {value!r} is not a number") from None
            values.setdefault(name, {}).setdefault(int(index), []).append(density)
    return values


def phase_mean(values, name, count=phasenoise.PHASES):
    points = values.get(name, {})
    if sorted(points) != list(range(count)):
        raise measure.WaveformError(f"noise {name}: {len(points)} of {count} bias points were printed")
    return float(np.mean([sum(points[index]) for index in range(count)]))


def single(values, name):
    points = values.get(name, {})
    if list(points) != [0] or len(points[0]) != 1:
        raise measure.WaveformError(f"noise {name} was not printed once")
    return points[0][0]


# com's impedance near 2f0

def com_deck(circuit, points, hold):
    mean = {node: np.array([float(np.mean(values))]) for node, values in points.items()}
    body = [*circuit.body, *forcing_lines(circuit, mean, 0, ports_open=True),
            "icom 0 xdut.com dc 0 ac 1"]
    control = ["set wr_singlescale", "set wr_vecnames",
               "alterparam enref=1", f"alterparam vhold={hold:.6f}", "reset",
               "ac lin 561 10e9 38e9",
               "let zcom = mag(v(xdut.com))",
               f"wrdata {circuit.variant}_zcom.txt zcom"]
    return [*body, ".control", *control, ".endc", ".end"]


def peak(frequency, magnitude):
    """Frequency of the largest magnitude, refined by a parabola through its neighbours."""
    frequency, magnitude = measure.waveform(frequency, magnitude)
    index = int(np.argmax(magnitude))
    if index in (0, magnitude.size - 1):
        raise measure.WaveformError(
            f"the impedance of com peaks at the edge of the sweep ({frequency[index] / 1e9:.4g} GHz)")
    left, middle, right = magnitude[index - 1:index + 2]
    offset = 0.5 * (left - right) / (left - 2 * middle + right)
    return float(frequency[index] + offset * (frequency[index + 1] - frequency[index]))


# the estimate

def estimate(circuit, start, netlist, checks=True):
    """Figures and terms of one variant; checks adds the runs that only check a transfer."""
    name = circuit.variant
    hold, settled, point = settle(circuit, start)
    frequency = point["frequency"]
    figures = {"hold_v": hold, "carrier_ghz": frequency / 1e9, "amp_mv": point["amplitude"] * 1e3,
               "core_ma": point["core"] * 1e3}

    # tuning gains
    tuned = steady(f"{name}_vtune", circuit.run("vtune", hold, vtune_step=VTUNE_STEP))
    kvtune = (tuned["frequency"] - frequency) / VTUNE_STEP
    shifted = steady(f"{name}_vvar", circuit.run("vvar", hold, ivvar=VVAR_CURRENT))
    if abs(shifted["vvar"] - point["vvar"]) < 2e-3:
        raise measure.WaveformError(f"{name}: the vvar probe moved vvar by less than 2 mV")
    kgate = (shifted["frequency"] - frequency) / (shifted["vvar"] - point["vvar"])
    figures.update(kvtune_ghz_per_v=kvtune / 1e9, kgate_ghz_per_v=kgate / 1e9)

    # transfers of the low-frequency noise currents, each beside the run that checks it
    # a current into td reaches the core only in part (0.86 at fast, 0.68 at tt and 0.22 at
    # slow_cold on the extracted core), since the tail in triode takes the rest
    tail_gain, tail_share = injection(circuit, "inject_td", hold, "itd", least_share=TD_LEAST_SHARE)
    figures.update(td_mhz_per_ma=tail_gain / 1e9, td_core_share=tail_share)
    if checks:
        carrier, core = step_pair(circuit, "hold", hold, HOLD_STEP, "hold")
        if abs(core) < 5e-6:
            raise measure.WaveformError(f"{name}: the hold steps moved the core current by less than 5 uA")
        figures.update(dfdi_mhz_per_ma=carrier / core / 1e9, td_mhz_per_core_ma=tail_gain / tail_share / 1e9)
    switch_gain, switch_share = injection(circuit, "inject_switch", hold, "iswitch")
    figures.update(switch_mhz_per_ma=switch_gain / 1e9, switch_core_share=switch_share)

    # impulse sensitivity at 16 phases of each node
    rising = isf.fine_crossings(settled["time"], settled["carrier"])
    first = rising[rising > LEAD_S - 1e-9][0]
    grid = {}
    for node in ("outp", "outn", "tail"):
        times = phasenoise.impulse_times(first, 1 / frequency, LEAD_S, GAP_S[node])
        sensitivity = circuit.twins(node, times, frequency, hold)
        grid[node] = sensitivity.on_grid()
        figures[f"isf_{node}_rms_rad_per_pc"] = phasenoise.rms(grid[node]) * 1e-12
        figures[f"isf_{node}_mean_rad_per_pc"] = float(np.mean(grid[node])) * 1e-12

    figures["tank_low_mhz_per_ma"] = common_mode_gain(grid["outp"], grid["outn"]) / 1e9
    if checks:
        tank_gain, _ = injection(circuit, "inject_tank", hold, "itank")
        figures["tank_cm_mhz_per_ma"] = tank_gain / 1e9

    # noise at the bias points
    points = bias_points(settled, [*PORTS.values(), *circuit.held])
    weights = {"tank_outp": grid["outp"] - np.mean(grid["outp"]),
               "tank_outn": grid["outn"] - np.mean(grid["outn"]),
               "tail": grid["tail"] - np.mean(grid["tail"]),
               "low_outp": float(np.mean(grid["outp"])), "low_outn": float(np.mean(grid["outn"]))}
    switch = en_switch_devices(netlist)
    output = ngspice.run(circuit.folder, f"{name}_noise",
                          "\n".join(noise_deck(circuit, points, weights, hold, frequency, switch)))
    values = read_noise(output)
    # the en switch's own noise circulates between the two held ends of the switch, so it is taken
    # out of td's and carried by the switch's transfer
    switch_current = phase_mean(values, "switch")
    tail_current = phase_mean(values, "td") - switch_current
    if tail_current <= 0:
        raise measure.WaveformError(f"{name}: the tail current noise less the en switch is not positive")
    inputs = model.NoiseInputs(
        tank=phase_mean(values, "tank"), low=phase_mean(values, "low"), tail=phase_mean(values, "tail"),
        tail_current=tail_current, tail_gain=tail_gain, switch_current=switch_current,
        switch_gain=switch_gain, kvtune=kvtune, vtune=single(values, "vtune"),
        kgate=kgate, gate=single(values, "gate"), vvar=single(values, "vvar"))
    terms_dbc = model.phase_noise_terms(inputs, OFFSET_HZ)
    figures["tail_current_pa"] = math.sqrt(tail_current) * 1e12
    figures["switch_current_pa"] = math.sqrt(switch_current) * 1e12
    figures.update({f"term_{term}_dbc_hz": value for term, value in terms_dbc.items()})
    figures["pn_dbc_hz"] = model.phase_noise(inputs, OFFSET_HZ)

    if name == "filter":
        ngspice.run(circuit.folder, f"{name}_com", "\n".join(com_deck(circuit, points, hold)))
        impedance = read_wrdata(circuit.folder / f"{name}_zcom.txt", ("frequency", "zcom"))
        resonance = peak(impedance["frequency"], impedance["zcom"])
        figures["com_resonance_ghz"] = resonance / 1e9
        figures["com_resonance_to_2f0"] = resonance / (2 * frequency)
    return figures, terms_dbc


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gaito.pn", description=__doc__)
    parser.add_argument("--plain", choices=("auto", "yes", "no"), default="auto",
                        help="also estimate the plain-capacitor tail (auto: at tt only)")
    args = parser.parse_args(argv)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_CORNER"):
        if name not in os.environ:
            raise SystemExit(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], joined.for_benches()
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    plain = args.plain == "yes" or (args.plain == "auto" and os.environ["SIGNOFF_CORNER"] == "tt")

    def compute():
        # the push bench's search, on its own trapezoidal runs, since pn's gear runs read the carrier
        # about 0.6% low
        start = hold_guess(vdd, temp)
        band, vtune, _, runs = tuning.nearest_setting(tuning.Bench(folder, tuning.TANK), "setting", start)
        figures = {"band": band, "vtune_v": vtune, "search_runs": runs}

        filtered, terms = estimate(Circuit(folder, "filter", header, netlist, band, vtune), start, netlist)
        figures.update(filtered)
        rows = [("filter", term, value) for term, value in terms.items()]
        if plain:
            # the plain tail settles 22 mV lower at tt (pn, extracted core)
            circuit = Circuit(folder, "plain", header, netlist, band, vtune)
            other, other_terms = estimate(circuit, filtered["hold_v"] + PLAIN_HOLD_SHIFT, netlist, checks=False)
            rows += [("plain", term, value) for term, value in other_terms.items()]
            figures["pn_plain_dbc_hz"] = other["pn_dbc_hz"]
            figures["filter_gain_db"] = other["pn_dbc_hz"] - figures["pn_dbc_hz"]
            figures.update({f"plain_{key}": value for key, value in other.items()
                            if key.startswith(("term_", "td_", "switch_"))
                            or key in ("carrier_ghz", "amp_mv", "core_ma", "tail_current_pa")})
        with open(folder / "pn_terms.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["variant", "term", "dbc_hz"])
            writer.writerows((variant, term, f"{value:.3f}") for variant, term, value in rows)
        return figures

    print("pn: every figure below is a model estimate from impulse sensitivities and .noise, not a transient result")
    return measure.report("pn", compute)


if __name__ == "__main__":
    sys.exit(main())
