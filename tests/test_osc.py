import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import signals

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "osc"
NAMES = ["freq_ghz", "startup_ns", "ripple_pct", "swing_mvpp", "duty_pct", "amp_mv"]

GROWTH = dict(tau=0.3e-9, initial=1e-4)
OFFSET = -0.05


@pytest.fixture
def case_dir(request):
    folder = CASES / re.sub(r"[^\w.-]+", "_", request.node.name)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    yield folder

    # keep the files of a failed case for inspection
    report = getattr(request.node, "report_call", None)
    if report is not None and report.passed:
        shutil.rmtree(folder)


def run_osc(*args, cwd=ROOT, signoff_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "gaito.osc", *map(str, args)],
                          cwd=cwd, env=env, capture_output=True, text=True, timeout=120)


def parse(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([a-z_]+) = (\S+)", line)
        assert match, f"unexpected line {line!r}"
        values[match[1]] = float(match[2])
    assert list(values) == NAMES
    return values


def refused(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
    return result.stderr


# records

def run_record(enable, final, seed, stop=8e-9):
    t = signals.ngspice_time(stop, 3e-12, seed=seed)
    envelope = signals.growth_envelope(t, enable, final=final, **GROWTH)
    tank = envelope * signals.sine(t, 1.0, phase=0.4)
    return {"time": t, "tank": tank, "clk": signals.buffer_output(tank, offset=OFFSET)}


def write(folder, start, reference=None):
    signals.write_wrdata(folder / "osc_start.txt", start)
    if reference is not None:
        signals.write_wrdata(folder / "osc_ref.txt", reference)


def expected_startup(final, reference):
    level = 0.9 * max(final, reference)
    return (signals.growth_crossing(1e-9, final=final, level=level, **GROWTH) - 1e-9) * 1e9


@pytest.fixture(scope="module")
def start():
    return run_record(1e-9, 0.8, seed=31)


@pytest.fixture(scope="module")
def noise():
    t = signals.ngspice_time(8e-9, 2e-12, seed=33)
    tank = signals.narrowband_noise(t, 1e-4, seed=6)
    return {"time": t, "tank": tank, "clk": signals.buffer_output(tank * 1000)}


# normal runs

def test_figures_with_reference(case_dir, start):
    write(case_dir, start, run_record(0.0, 0.82, seed=32))
    result = run_osc("--dir", case_dir)
    values = parse(result)

    assert values["freq_ghz"] == pytest.approx(14.0, rel=1e-4)
    assert values["startup_ns"] == pytest.approx(expected_startup(0.8, 0.82), abs=0.01)
    assert values["ripple_pct"] < 0.1
    assert values["amp_mv"] == pytest.approx(800.0, abs=0.5)
    swing = 0.29 * (math.tanh(4 * (0.8 + OFFSET)) + math.tanh(4 * (0.8 - OFFSET))) * 1e3
    assert values["swing_mvpp"] == pytest.approx(swing, abs=1.0)
    duty = (0.5 - math.asin(-OFFSET / 0.8) / math.pi) * 100
    assert values["duty_pct"] == pytest.approx(duty, abs=0.05)
    assert "absent" not in result.stderr


def test_absent_reference_is_noted(case_dir, start):
    write(case_dir, start)
    result = run_osc("--dir", case_dir)
    values = parse(result)
    assert "osc_ref.txt is absent" in result.stderr
    assert values["startup_ns"] == pytest.approx(expected_startup(0.8, 0.8), abs=0.01)


@pytest.mark.parametrize("reference", [0.78, 0.82])
def test_startup_uses_larger_amplitude(case_dir, start, reference):
    write(case_dir, start, run_record(0.0, reference, seed=34))
    values = parse(run_osc("--dir", case_dir))
    assert values["startup_ns"] == pytest.approx(expected_startup(0.8, reference), abs=0.01)
    assert values["amp_mv"] == pytest.approx(800.0, abs=0.5)


def test_enable_time_option(case_dir, start):
    write(case_dir, start)
    early = parse(run_osc("--dir", case_dir, "--enable-ns", "0.5"))
    late = parse(run_osc("--dir", case_dir))
    assert early["startup_ns"] - late["startup_ns"] == pytest.approx(0.5, abs=1e-4)


def test_signoff_dir_is_the_default(case_dir, start, tmp_path):
    write(case_dir, start)
    from_env = parse(run_osc(cwd=tmp_path, signoff_dir=case_dir))
    from_cwd = parse(run_osc(cwd=case_dir))
    assert from_env == from_cwd
    assert from_env["freq_ghz"] == pytest.approx(14.0, rel=1e-4)


# refusal

def test_noise_floor_is_refused(case_dir, noise):
    write(case_dir, noise)
    result = run_osc("--dir", case_dir)
    assert result.returncode == 3
    assert "refused" in refused(result)


def test_ring_down_is_refused(case_dir):
    t = signals.ngspice_time(8e-9, 2e-12, seed=35)
    tank = np.exp(-t / 1e-9) * signals.sine(t, 1.0)
    write(case_dir, {"time": t, "tank": tank, "clk": signals.buffer_output(tank)})
    result = run_osc("--dir", case_dir)
    assert result.returncode == 3
    refused(result)


def test_dead_reference_is_refused(case_dir, start, noise):
    write(case_dir, start, noise)
    result = run_osc("--dir", case_dir)
    assert result.returncode == 3
    assert "osc_ref.txt" in refused(result)


def test_start_that_never_reaches_reference_fails(case_dir, start):
    write(case_dir, start, run_record(0.0, 0.95, seed=36))
    assert "never reaches" in refused(run_osc("--dir", case_dir))


# bad files

def lines_of(record):
    names = list(record)
    table = np.column_stack([record[name] for name in names])
    return [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in table]


def spoil(kind, record):
    lines = lines_of(record)
    if kind == "empty":
        return ""
    if kind == "header only":
        return lines[0] + "\n"
    if kind == "no header":
        return "\n".join(lines[1:]) + "\n"
    if kind == "missing column":
        return "\n".join(" ".join(line.split()[:2]) for line in lines) + "\n"
    if kind == "renamed column":
        lines[0] = "time v(outp) clk"
    elif kind == "repeated name":
        lines[0] = "time tank tank"
    elif kind == "nan":
        fields = lines[2000].split()
        lines[2000] = " ".join([fields[0], "nan", fields[2]])
    elif kind == "garbled line":
        lines[1500] = "Warning: timestep too small"
    elif kind == "short row":
        lines[1200] = " ".join(lines[1200].split()[:2])
    elif kind == "long row":
        lines[1200] += " 0.0"
    elif kind == "time backwards":
        lines[800], lines[801] = lines[801], lines[800]
    elif kind == "short record":
        lines = lines[:1] + [line for line in lines[1:] if float(line.split()[0]) < 2e-9]
    return "\n".join(lines) + "\n"


SPOILED = ["empty", "header only", "no header", "missing column", "renamed column",
           "repeated name", "nan", "garbled line", "short row", "long row",
           "time backwards", "short record"]


@pytest.mark.parametrize("kind", SPOILED)
@pytest.mark.parametrize("target", ["osc_start.txt", "osc_ref.txt"])
def test_spoiled_file_fails(case_dir, start, kind, target):
    write(case_dir, start, start)
    (case_dir / target).write_text(spoil(kind, start))
    result = run_osc("--dir", case_dir)
    assert result.returncode == 2
    assert target in refused(result)


def test_binary_file_fails(case_dir, start):
    write(case_dir, start)
    (case_dir / "osc_start.txt").write_bytes(bytes(range(256)) * 8)
    assert refused(run_osc("--dir", case_dir))


def test_missing_start_file_fails(case_dir, start):
    signals.write_wrdata(case_dir / "osc_ref.txt", start)
    assert "osc_start.txt" in refused(run_osc("--dir", case_dir))


def test_missing_folder_fails(case_dir):
    refused(run_osc("--dir", case_dir / "absent"))


def test_reference_folder_in_place_of_file_fails(case_dir, start):
    write(case_dir, start)
    (case_dir / "osc_ref.txt").mkdir()
    refused(run_osc("--dir", case_dir))


@pytest.mark.parametrize("enable", ["nan", "50", "-1", "early"])
def test_bad_enable_time_fails(case_dir, start, enable):
    write(case_dir, start)
    refused(run_osc("--dir", case_dir, "--enable-ns", enable))
