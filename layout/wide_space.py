"""Check the wide-line space rules M1.e, M1.f and Mn.e, Mn.f (Metal2 to Metal5) of the kit.

The rules: beside a line wider than W, over a parallel run of more than L, lines stand at
least S apart. The kit's KLayout deck misses the space between two lines that are both wide,
so make layout checks the rules here as their text reads, with W, L and S from the kit's
rule values. Prints one line for each rule and exits 1 on any space found short.

usage: wide_space.py LAYOUT.gds [RULES.json]
"""

import json
import os
import sys

import klayout.db as db

RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
# name in the rules, then the metal's gds layer and datatype
METALS = {"M1": ("M1", (8, 0)), "M2": ("Mn", (10, 0)), "M3": ("Mn", (30, 0)),
          "M4": ("Mn", (50, 0)), "M5": ("Mn", (67, 0))}


def short_spaces(metal, width, run, space):
    """Edge pairs closer than space, projected over more than run, with a side on a part of
    the metal wider than width (all in database units)."""
    half = width // 2
    # sizing in by half the width and out again keeps the parts wider than width
    wide = metal.sized(-half).sized(half) & metal
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.space_check(space, False, db.Metrics.Projection, None, run + 1, None)
    found = []
    for pair in pairs.each():
        # a side that runs along a wide part, not one that only touches it at a corner
        if (db.Edges([pair.first, pair.second]) & wide_edges).length() > 0:
            found.append(pair)
    return found


def check(path, rules):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path}: {len(tops)} top cells, one expected")
    top = tops[0]
    dbu = layout.dbu
    misses = 0
    for metal, (name, (layer, datatype)) in METALS.items():
        shapes = db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
        shapes.merge()
        for rule in ("e", "f"):
            key = f"{name}_{rule}"
            space, width, run = (rules[key], rules[f"{key}_w"], rules[f"{key}_cr"])
            found = short_spaces(shapes, round(width / dbu), round(run / dbu), round(space / dbu))
            where = ", ".join(f"({pair.bbox().center().x * dbu:g}, {pair.bbox().center().y * dbu:g})"
                              for pair in found[:3])
            more = f" and {len(found) - 3} more" if len(found) > 3 else ""
            print(f"{top.name}/{metal}.{rule}: {len(found)} spaces under {space:g} um beside a line "
                  f"wider than {width:g} um over a run of more than {run:g} um"
                  + (f" at {where}{more}" if found else ""))
            misses += len(found)
    return misses


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    source = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), RULES)
    with open(source) as handle:
        rules = json.load(handle)["drc_rules"]
    if not os.path.isfile(argv[1]):
        raise SystemExit(f"{argv[1]}: no such layout")
    return 1 if check(argv[1], rules) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
