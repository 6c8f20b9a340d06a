import math

import numpy as np
import pytest

from gaito import measure, model

import signals

ROOT = model.ROOT


# equations

def test_ideal_lc():
    # 1 nH and 1 pF resonate at 5.0329 GHz
    assert model.carrier(1e-9, 1e-12) == pytest.approx(5.032921e9, rel=1e-6)


def test_factor_of_two_in_c_or_l():
    assert model.carrier(1e-9, 2e-12) == pytest.approx(3.558813e9, rel=1e-6)
    assert model.carrier(2e-9, 1e-12) == pytest.approx(3.558813e9, rel=1e-6)


def test_series_resistance_lowers_the_carrier():
    # omega^2 = 1e21 - (10 / 1e-9)^2 = 9e20
    assert model.carrier(1e-9, 1e-12, 10.0) == pytest.approx(3e10 / (2 * math.pi), rel=1e-9)


def test_tank_of_one_side():
    # 494.2 fF on each side is 247.1 fF across the 523 pH coil
    coil = {"lt": 523e-12, "rs": 0.0, "cterm": 15e-15}
    parts = {"coil_terminal": 15e-15, "rest": 479.2e-15}
    assert model.tank_frequency(parts, coil) == pytest.approx(14.0000e9, rel=1e-4)


def test_coil_loss_on_one_side():
    # the differential parallel resistance is (omega L)^2 / R = 689.4 ohm, a side sees half
    coil = {"lt": 523e-12, "rs": 3.07, "cterm": 15e-15}
    assert 1 / model.coil_conductance(coil, 14e9) == pytest.approx(689.4 / 2, rel=1e-3)


@pytest.mark.parametrize("inductance, capacitance, resistance", [
    (0.0, 1e-12, 0.0), (1e-9, -1e-12, 0.0), (1e-9, float("nan"), 0.0),
    (1e-9, 1e-12, -1.0), (1e-9, 1e-12, 100.0)])
def test_impossible_tank_is_refused(inductance, capacitance, resistance):
    with pytest.raises(model.BlockError):
        model.carrier(inductance, capacitance, resistance)


# wiring

def test_capacitance_between_the_sides_counts_twice():
    caps = [("outp", "outn", 7e-15), ("outp", "vss", 16e-15), ("outn", "com", 14e-15),
            ("outp", "gvp", 3e-15), ("a0", "vss", 2e-15)]
    assert model.side_capacitance(caps, ("gvp",)) == pytest.approx(29e-15)


def test_route_capacitors_of_the_top_level():
    caps = model.capacitors(model.TOP_CELL.read_text(), "gaito")
    assert model.side_capacitance(caps) == pytest.approx(15e-15)


def test_each_capacitor_goes_to_one_deck():
    caps = [("a0", "a1", 1e-15), ("gvp", "a0", 2e-15), ("c1", "vss", 3e-15), ("outp", "vss", 4e-15)]
    taken = {name: model.branch_capacitors(caps, name) for name in model.BRANCH_NETS}
    assert taken == {"varactor": [caps[1]], 0: [caps[0]], 1: [caps[2]]}


@pytest.mark.parametrize("text, value", [("15f", 15e-15), ("1.39394e-15", 1.39394e-15),
                                         ("0.5u", 0.5e-6), ("2meg", 2e6), ("523p", 523e-12)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


def test_coil_without_inductance_is_refused():
    text = ".subckt tank_coil p n\n.param rs=3 cterm=15f\n.ends tank_coil\n"
    with pytest.raises(model.BlockError, match="lt"):
        model.coil_parameters(text)


# block results

def driven(conductance, capacitance, amplitude, stop=4e-9, step=1e-12):
    t = signals.ngspice_time(stop, step)
    omega = 2 * math.pi * model.DRIVE_HZ
    current = amplitude * (conductance * np.sin(omega * t) + capacitance * omega * np.cos(omega * t))
    # a mean and a second harmonic, as a pair's current holds
    current += 1e-3 + 0.2e-3 * np.sin(2 * omega * t + 0.3)
    return t, current


def test_fundamental_gives_conductance_and_capacitance():
    t, current = driven(-4e-3, 240e-15, 0.4)
    conductance, capacitance = model.fundamental(t, current, 0.4)
    assert conductance == pytest.approx(-4e-3, rel=1e-3)
    assert capacitance == pytest.approx(240e-15, rel=1e-3)


def test_short_record_is_refused():
    t, current = driven(0.0, 50e-15, 0.4, stop=0.5e-9)
    with pytest.raises(model.BlockError, match="cycles"):
        model.fundamental(t, current, 0.4)


def write_block(folder, name, copies, skip=None, garble=None, stop=model.RUN_NS * 1e-9):
    for index, amplitude in enumerate(model.AMPLITUDES):
        if index == skip:
            continue
        t, current = driven(1e-4, 50e-15, amplitude, stop=stop)
        lines = ["time " + " ".join(f"i{suffix}" for suffix in copies)]
        lines += [f"{x:.9e} " + " ".join(f"{y:.9e}" for _ in copies) for x, y in zip(t, current)]
        if index == garble:
            lines[len(lines) // 2] = "1.0e-9 nan-ish"
        (folder / f"{name}_{index}.txt").write_text("\n".join(lines) + "\n")


def test_block_is_read(tmp_path):
    write_block(tmp_path, "band", ["_00", "_01"])
    conductance, capacitance = model.read_block(tmp_path, "band", ["_00", "_01"])
    assert capacitance.shape == (2, len(model.AMPLITUDES))
    assert capacitance == pytest.approx(np.full(capacitance.shape, 50e-15), rel=1e-3)


def test_missing_block_output_fails(tmp_path):
    write_block(tmp_path, "pairs", ["_0"], skip=2)
    with pytest.raises(measure.MeasurementError, match="pairs_2"):
        model.read_block(tmp_path, "pairs", ["_0"])


def test_garbled_block_output_fails(tmp_path):
    write_block(tmp_path, "pairs", ["_0"], garble=1)
    with pytest.raises(measure.MeasurementError, match="pairs_1"):
        model.read_block(tmp_path, "pairs", ["_0"])


def test_run_that_stopped_early_fails(tmp_path):
    write_block(tmp_path, "buffer", ["_0"], stop=3e-9)
    with pytest.raises(model.BlockError, match="stops at 3 ns"):
        model.read_block(tmp_path, "buffer", ["_0"])


def test_missing_column_fails(tmp_path):
    write_block(tmp_path, "band", ["_00"])
    with pytest.raises(measure.MeasurementError, match="i_01"):
        model.read_block(tmp_path, "band", ["_00", "_01"])


BIAS_LOG = "vvar = 0.891\nvsw = 0.891\nvbn = 0.534\nvcmb = 0.953\nvnw = 0.681\nsink = -6.28e-05\n"


def test_bias_is_read(tmp_path):
    (tmp_path / "bias.log").write_text("Note: some line\n" + BIAS_LOG)
    bias = model.read_bias(tmp_path)
    assert bias["vsw"] == pytest.approx(0.891)
    assert bias["sink"] == pytest.approx(62.8e-6)


@pytest.mark.parametrize("text", [BIAS_LOG.replace("vbn = 0.534\n", ""),
                                  BIAS_LOG.replace("0.953", "vcmb"),
                                  BIAS_LOG + "vvar = 0.891\n",
                                  BIAS_LOG.replace("-6.28e-05", "6.28e-05")])
def test_bad_bias_fails(tmp_path, text):
    (tmp_path / "bias.log").write_text(text)
    with pytest.raises(model.BlockError):
        model.read_bias(tmp_path)


def test_missing_bias_log_fails(tmp_path):
    with pytest.raises(model.BlockError):
        model.read_bias(tmp_path)


# the model on made-up blocks

def flat_tank(pairs_g):
    count = len(model.AMPLITUDES)
    flat = np.full(count, 0.0)
    return model.Tank(
        varactor_c=np.full((len(model.VTUNES), count), 60e-15), varactor_g=np.zeros((len(model.VTUNES), count)),
        band_c={(bit, state): np.full(count, 40e-15 * (bit + 1) * (state + 1)) for bit in (0, 1) for state in (0, 1)},
        band_g={(bit, state): flat for bit in (0, 1) for state in (0, 1)},
        pairs_c=np.full(count, 230e-15), pairs_g=np.asarray(pairs_g),
        buffer_c=np.full(count, 24e-15), buffer_g=flat,
        coil={"lt": 523e-12, "rs": 3.07, "cterm": 15e-15}, route=15e-15, wiring=60e-15)


def test_swing_balances_the_coil_loss():
    loss = model.coil_conductance({"lt": 523e-12, "rs": 3.07}, 14e9)
    amplitudes = np.asarray(model.AMPLITUDES)
    tank = flat_tank(-loss * 0.4 / amplitudes)
    assert model.swing(tank, 2, 0.6, 14e9) == pytest.approx(0.4, rel=0.02)


def test_operating_point_sums_the_parts():
    tank = flat_tank(np.linspace(-8e-3, -1e-3, len(model.AMPLITUDES)))
    freq, _, parts = model.operating_point(tank, 2, 0.6)
    # band 2: bit 0 off (40 fF), bit 1 on (160 fF)
    assert sum(parts.values()) == pytest.approx(604e-15)
    assert freq == pytest.approx(model.carrier(523e-12, 302e-15, 3.07), rel=1e-9)


def test_weak_pairs_do_not_oscillate():
    tank = flat_tank(np.full(len(model.AMPLITUDES), -1e-4))
    with pytest.raises(measure.NotOscillating):
        model.operating_point(tank, 0, 0.6)


def test_band_outside_the_code_is_refused():
    with pytest.raises(model.BlockError):
        model.tank_parts(flat_tank(np.zeros(len(model.AMPLITUDES))), 4, 0.6, 0.4)


# the table against the schematic

def instances(path):
    found = {}
    for line in path.read_text().splitlines():
        line = line.split(";", 1)[0].strip()
        if line.lower().startswith("x"):
            name, rest = line.split(None, 1)
            found[name.lower()] = model.split_device(rest)
    return found


def test_table_matches_the_core_schematic():
    core = instances(ROOT / "cells" / "core.spice")
    for name, line in model.DEVICES.items():
        assert name in core, f"{name} is not in cells/core.spice"
        assert model.split_device(line) == core[name], name


def test_well_diode_matches_the_top_level():
    top = instances(ROOT / "cells" / "gaito.spice")
    for name, line in model.WELL.items():
        assert model.split_device(line) == top[name]


def test_every_device_on_the_tank_is_in_the_table():
    core = instances(ROOT / "cells" / "core.spice")
    on_tank = {name for name, (nodes, _, _) in core.items() if set(nodes) & set(model.TANK_NETS)}
    assert on_tank <= set(model.DEVICES)
