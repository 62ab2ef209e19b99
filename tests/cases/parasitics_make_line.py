#!/usr/bin/env python3
# ============================================================================
#  parasitics_make_line.py      one straight Metal2 line for Magic
# ============================================================================
#
# parasitics_make_line.py FOLDER LENGTH WIDTH
#
# Writes FOLDER/parasitics_line.gds, whose top cell parasitics_line holds a
# Metal2 line LENGTH by WIDTH um labelled LINE and nothing else.  A label on
# the substrate text layer, 30 um below the line, names the substrate VSS,
# so that Magic writes the line's capacitance to VSS.  The project never
# commits GDS files, so tests/parasitics.test runs this into a scratch
# folder.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "layout"))
import lyp  # noqa: E402

GRID = 0.005


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: parasitics_make_line.py FOLDER LENGTH WIDTH")
    folder = sys.argv[1]
    try:
        length, width = float(sys.argv[2]), float(sys.argv[3])
    except ValueError:
        sys.exit("parasitics_make_line.py: LENGTH and WIDTH must be numbers in um")
    for value in (length, width):
        if value <= 0 or abs(value / GRID - round(value / GRID)) > 1e-6:
            sys.exit("parasitics_make_line.py: %g um is no positive size on the 5 nm grid" % value)

    layers = lyp.layers(lyp.default_path())
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("parasitics_line")

    # line and its label
    top.shapes(layout.layer(*layers["Metal2.drawing"])).insert(db.DBox(0, 0, length, width))
    top.shapes(layout.layer(*layers["Metal2.text"])).insert(
        db.DText("LINE", db.DTrans(length / 2, width / 2)))

    # substrate name
    top.shapes(layout.layer(*layers["Substrate.text"])).insert(
        db.DText("VSS", db.DTrans(length / 2, -30.0)))

    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, "parasitics_line.gds"))


if __name__ == "__main__":
    main()
