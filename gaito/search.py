"""Testbench of the band-select search in Icarus, around the frequency model's band table."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/band_search.sv", "benches/band_oscillator.sv", "benches/band_search_tb.sv")
TABLE = "benches/band_table.txt"
FIGURES = ("searches", "failures", "conflicts", "search_us", "unknown_outputs")


def figures(text):
    """The bench's closing figures, each printed exactly once."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"{name} is printed {len(values)} times")
        found[name] = float(values[0])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gaito.search", description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/search")))
    parser.add_argument("--root", type=Path, default=ROOT)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    program = args.out / "band_search_tb.vvp"

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(args.root / name) for name in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, end="")
        print(f"search: iverilog exited {compiled.returncode}", file=sys.stderr)
        return 1

    # vvp's -n makes $stop end the run instead of waiting at its prompt
    ran = subprocess.run(["vvp", "-n", str(program), f"+table={args.root / TABLE}"], capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    (args.out / "band_search_tb.log").write_text(output)
    print(output, end="")
    if ran.returncode != 0:
        print(f"search: vvp exited {ran.returncode}", file=sys.stderr)
        return 1
    try:
        figures(output)
    except ValueError as error:
        print(f"search: the bench did not finish ({error})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
