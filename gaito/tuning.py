"""Command benches tune and push: whole-circuit transients built on the osc deck."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from gaito import measure
from gaito.osc import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSC_DECK = ROOT / "benches" / "osc.sp"
STOP_NS = 20.0
PUSH_STEP = 0.03
NOMINAL_VDD = 1.2


def netlist_part():
    text = OSC_DECK.read_text()
    body = text.split("\n.control", 1)[0]
    if "whole_circuit.sp" not in body:
        raise SystemExit(f"{OSC_DECK}: does not include the whole-circuit fixture")
    return body


def write_deck(folder, name, band, vtune, dv):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = netlist_part().replace("$ROOT", str(ROOT)).splitlines()
    title, body = lines[0], lines[1:]
    deck = [title, f".include {header}", f".include {netlist}", *body,
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "save v(xdut.outp) v(xdut.outn)",
            f"alterparam band={band}",
            f"alterparam vtune={vtune}",
            "alterparam enref=1",
            f"alterparam dv={dv}",
            "reset",
            f"tran 0.5p {STOP_NS}n 0 0.5p",
            "let tank = v(xdut.outp) - v(xdut.outn)",
            f"wrdata {name}.txt tank",
            ".endc",
            ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def carrier(folder, name, band, vtune, dv=0.0):
    """Settled tank frequency in Hz of one whole-circuit transient."""
    deck = write_deck(folder, name, band, vtune, dv)

    # one core per command bench, so the runs go one after another
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"{name}: ngspice exited {result.returncode}")
    data = read_wrdata(folder / f"{name}.txt", ("time", "tank"))
    try:
        return measure.settled_frequency(data["time"], data["tank"])
    except measure.MeasurementError as error:
        raise SystemExit(f"{name}: {error}")


def tune(folder):
    bands = []
    for band in range(4):
        low = carrier(folder, f"band{band}_low", band, 0.1)
        high = carrier(folder, f"band{band}_high", band, 1.1)
        print(f"band{band}_ghz_at_0v1 = {low / 1e9:.4f}")
        print(f"band{band}_ghz_at_1v1 = {high / 1e9:.4f}")
        bands.append((low / 1e9, high / 1e9))
    coverage = measure.band_coverage(bands)
    print(f"f_low_ghz = {coverage.f_low_ghz:.4f}")
    print(f"f_high_ghz = {coverage.f_high_ghz:.4f}")
    print(f"overlap_mhz = {coverage.overlap_mhz:.1f}")


def push(folder, band, vtune):
    vdd = float(os.environ["SIGNOFF_VDD"])

    # step toward nominal, so the second point stays inside the supply range
    step = PUSH_STEP if vdd < NOMINAL_VDD - 1e-6 else -PUSH_STEP
    first = carrier(folder, "push_corner", band, vtune)
    second = carrier(folder, "push_step", band, vtune, step)
    print(f"push_f0_ghz = {first / 1e9:.5f}")
    print(f"push_f1_ghz = {second / 1e9:.5f}")
    print(f"pushing_mhz_per_v = {measure.pushing_mhz_per_v((vdd, first), (vdd + step, second)):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("tune", "push"))
    parser.add_argument("--band", type=int, default=2)
    parser.add_argument("--vtune", type=float, default=0.6)
    args = parser.parse_args(argv)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise SystemExit(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    if args.bench == "tune":
        tune(folder)
    else:
        push(folder, args.band, args.vtune)
    return 0


if __name__ == "__main__":
    sys.exit(main())
