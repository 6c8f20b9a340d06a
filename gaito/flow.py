"""Command bench band_flow: the band-select search through the stock OpenROAD flow."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from gaito import measure

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNER_SCRIPT = ROOT / "flow" / "corner.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "band_search"
CORNERS = ("slow", "fast")
DRC_DECK = f"platforms/{PLATFORM}/drc/sg13g2_minimal.lydrc"

ROUTE_DRC = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"
DIE_AREA = "finish__design__die__area"
CELLS = "finish__design__instance__count"

SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")


class FlowError(measure.MeasurementError):
    """The flow stopped, or one of its reports is missing or unreadable."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path} is missing ({error.strerror})") from None


def worst_slack(path):
    """The worst of setup (max) and hold (min) slack in ns from a corner's report."""
    found = {}
    for line in read_text(path).splitlines():
        if not line.startswith("worst slack"):
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"{path}: unreadable line {line!r}")
        side, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: unreadable slack {text!r}") from None
        # OpenSTA prints INF where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{path}: no constrained {side} path")
        if side in found:
            raise FlowError(f"{path}: two {side} slacks")
        found[side] = value
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"{path}: no worst {side} slack")
    return min(found.values())


def metrics(path):
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(data, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return data


def metric(data, key, path, count=False):
    if key not in data:
        raise FlowError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}")
    if count and (value != int(value) or value < 0):
        raise FlowError(f"{path}: {key} is {value!r}, not a count")
    return int(value) if count else float(value)


def drc_count(path):
    """Violations in a KLayout report database, each item counted as often as it occurs."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: no items section")
    total = 0
    for item in items.findall("item"):
        text = item.findtext("multiplicity", "1").strip()
        if not text.isdigit():
            raise FlowError(f"{path}: unreadable multiplicity {text!r}")
        total += int(text)
    return total


def figures(reports, logs):
    """The bench's figures from the flow's reports and logs folders."""
    slack = {corner: worst_slack(Path(reports) / f"corner_{corner}.rpt") for corner in CORNERS}
    route_path, final_path = Path(logs) / "5_2_route.json", Path(logs) / "6_report.json"
    route, final = metrics(route_path), metrics(final_path)
    violations = (metric(route, ROUTE_DRC, route_path, count=True) + metric(route, ANTENNA_NETS, route_path, count=True)
                  + drc_count(Path(reports) / "drc.lyrdb"))
    area = metric(final, DIE_AREA, final_path)
    cells = metric(final, CELLS, final_path, count=True)
    if area <= 0 or cells == 0:
        raise FlowError(f"{final_path}: an empty block")
    return {"slack_slow_ns": slack["slow"], "slack_fast_ns": slack["fast"], "violations": violations,
            "area_um2": area, "cells": cells}


def run(step, command, log, env):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status:
        raise FlowError(f"{step} exited {status}; see {log}")


def flow(work, flow_home):
    """Run the flow, the corners' timing and the DRC in work; return the reports and logs folders."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    run("the flow", make + ["finish"], work / "flow.log", env)
    for corner in CORNERS:
        timing = [f"RUN_SCRIPT={CORNER_SCRIPT}", f"RUN_LOG_NAME_STEM=corner_{corner}", "run"]
        run(f"the {corner} corner's timing", make + timing, work / f"corner_{corner}.log",
            dict(env, BAND_SEARCH_CORNER=corner))
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    # the density rules hold for the whole chip, in windows larger than the block
    drc = ["klayout", "-b", "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={reports / 'drc.lyrdb'}",
           "-rd", "densityRules=false", "-rd", "threads=1", "-r", str(flow_home / DRC_DECK)]
    run("the DRC", drc, work / "drc.log", env)
    return reports, work / "logs" / PLATFORM / DESIGN / "base"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gaito.flow", description=__doc__)
    parser.add_argument("--work", type=Path, help="work folder (default $SIGNOFF_DIR/flow, else build/flow)")
    parser.add_argument("--read", action="store_true", help="read an earlier run's reports without running the flow")
    args = parser.parse_args(argv)
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (args.work or (Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow")).resolve()

    def compute():
        if args.read:
            reports, logs = (work / kind / PLATFORM / DESIGN / "base" for kind in ("reports", "logs"))
        else:
            if "FLOW_HOME" not in os.environ:
                raise FlowError("FLOW_HOME is not set")
            reports, logs = flow(work, Path(os.environ["FLOW_HOME"]))
        return figures(reports, logs)

    return measure.report("band_flow", compute)


if __name__ == "__main__":
    sys.exit(main())
