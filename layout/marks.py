"""Add the EXTBlock that Magic leaves off its rppd and rhigh resistors, and the nSD of rhigh."""

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    marks = {"rppd_": [EXTBLOCK], "rhigh_": [EXTBLOCK, NSD]}
    found = 0
    for cell in layout.each_cell():
        # Magic names its generated cells after the device
        for prefix, layers in marks.items():
            if cell.name.startswith(prefix):
                implant = db.Region(cell.shapes(psd))
                for layer in layers:
                    cell.shapes(layout.layer(*layer)).insert(implant)
                found += 1
    if not found:
        sys.exit(f"{path}: no rppd or rhigh cell")
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
