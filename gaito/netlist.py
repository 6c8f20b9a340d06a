"""The netlist that the command benches simulate: signoff's, with parallel fingers joined.

Magic extracts every drawn finger as its own device, so the core's 640 um tail and 480 um en
switch are 40 instances each, and the device models take most of a whole-circuit run. Instances
inside one subcircuit that share their four nets, their model and every parameter are exactly
parallel, so one instance with m equal to their count carries the same current, charge and noise.
Under a mismatch header each finger draws its own deviation, so the netlist is then used whole.
"""

import functools
import os
import re
from pathlib import Path

JOINED_NAME = "cells_joined.spice"
# a four-terminal instance of one of the kit's mos devices: name, four nets, model, parameters
MOS = re.compile(r"^(x\S+)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+(sg13_(?:lv|hv)_(?:n|p)mos)\s+(.*?)\s*$", re.IGNORECASE)
MULTIPLIER = re.compile(r"(^|\s)m\s*=", re.IGNORECASE)


class NetlistError(Exception):
    """The netlist cannot be read or joined."""


def join_parallel(text):
    """Return text with each set of identical parallel mos instances as one instance with m=N.

    Lines that continue onto a '+' line or already carry m are left alone.
    """
    lines = text.split("\n")
    out = []  # each entry is [line, count]; count is None for a line that is not joined
    first = {}
    for index, line in enumerate(lines):
        if line.strip().lower().startswith((".subckt", ".ends")):
            first = {}
        following = lines[index + 1] if index + 1 < len(lines) else ""
        match = MOS.match(line.strip())
        if not match or following.lstrip().startswith("+") or MULTIPLIER.search(match.group(4)):
            out.append([line, None])
            continue
        key = (" ".join(match.group(2).split()).lower(), match.group(3).lower(),
               " ".join(match.group(4).split()).lower())
        if key in first:
            first[key][1] += 1
            continue
        first[key] = [line, 1]
        out.append(first[key])
    return "\n".join(f"{line.rstrip()} m={count}" if count and count > 1 else line for line, count in out)


def for_benches():
    """Path of the netlist for this run's decks: joined in the run folder, or signoff's own under a
    mismatch header."""
    try:
        names = tuple(os.environ[name] for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
    except KeyError as error:
        raise NetlistError(f"{error.args[0]} is not set") from None
    return joined_file(*names)


@functools.lru_cache(maxsize=None)
def joined_file(netlist, header, folder):
    """Write the joined netlist once a run folder, and return its path."""
    try:
        header_text = Path(header).read_text()
        text = Path(netlist).read_text()
    except OSError as error:
        raise NetlistError(f"cannot be read: {error}") from None
    if "_mismatch" in header_text.lower():
        return netlist
    joined = Path(folder) / JOINED_NAME
    joined.write_text(join_parallel(text))
    return str(joined)
