#!/usr/bin/env python3
# ============================================================================
#  layout_make_cases.py      small GDS cases of the layout checks
# ============================================================================
#
# layout_make_cases.py FOLDER
#
# The project never commits GDS files, so tests/layout_checks.test runs this
# script into a scratch folder before its cases.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "layout"))
import lyp  # noqa: E402

GRID = 0.005

LAYERS = lyp.layers(lyp.default_path())


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise ValueError("%s: %g is off the 5 nm grid" % (self.name, value))
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def text(self, layer, x, y, string):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DText(string, db.DTrans(x, y)))

    def cont(self, x, y):
        x, y = round(x / GRID) * GRID, round(y / GRID) * GRID
        self.box("Cont.drawing", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    # ------------------------------------------------------------------------
    #  Devices and rings
    # ------------------------------------------------------------------------

    def ring(self, x1, y1, x2, y2, width=0.6, gap=None):
        """P+ ring whose hole is x1..x2, y1..y2. A gap cuts 5 nm of Activ
        out of the left bar at that height."""
        bars = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
                (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]
        pieces = []
        for left, bottom, right, top in bars:
            self.box("pSD.drawing", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
            self.box("Metal1.drawing", left, bottom, right, top)
            if gap is not None and (left, right) == (x1 - width, x1):
                pieces += [(left, bottom, right, gap), (left, gap + GRID, right, top)]
            else:
                pieces.append((left, bottom, right, top))
        for left, bottom, right, top in pieces:
            self.box("Activ.drawing", left, bottom, right, top)
            self.cont((left + right) / 2.0, (bottom + top) / 2.0)

    def nmos(self, x, y):
        self.box("Activ.drawing", x, y, x + 2.0, y + 1.0)
        self.box("GatPoly.drawing", x + 0.935, y - 0.18, x + 1.065, y + 1.18)
        self.cont(x + 0.3, y + 0.5)
        self.cont(x + 1.7, y + 0.5)

    def isolbox(self, x, y, width, height):
        """The kit's isolbox drawn by hand: inner p-well x..x+width,
        y..y+height, n-well ring 1.05 um, N+ ring tap, an NMOS and a BN tap."""
        x2, y2 = x + width, y + height
        for layer in ("NWell.drawing", "Recog.diode"):
            self.box(layer, x - 1.05, y - 1.05, x2 + 1.05, y)
            self.box(layer, x - 1.05, y2, x2 + 1.05, y2 + 1.05)
            self.box(layer, x - 1.05, y, x, y2)
            self.box(layer, x2, y, x2 + 1.05, y2)
        self.box("nBuLay.drawing", x - 0.65, y - 0.65, x2 + 0.65, y2 + 0.65)
        for layer in ("Activ.drawing", "Metal1.drawing"):
            self.box(layer, x - 0.81, y - 0.81, x2 + 0.81, y - 0.24)
            self.box(layer, x - 0.81, y2 + 0.24, x2 + 0.81, y2 + 0.81)
            self.box(layer, x - 0.81, y - 0.24, x - 0.24, y2 + 0.24)
            self.box(layer, x2 + 0.24, y - 0.24, x2 + 0.81, y2 + 0.24)
        self.cont(x - 0.525, y + height / 2.0)
        self.cont(x2 + 0.525, y + height / 2.0)
        self.text("TEXT.drawing", x, y - 0.525, "isolbox")
        self.nmos(x + 1.0, y + 1.0)
        self.box("Activ.drawing", x + width - 1.5, y + 1.0, x + width - 1.0, y + 1.5)
        self.box("pSD.drawing", x + width - 1.6, y + 0.9, x + width - 0.9, y + 1.6)
        self.cont(x + width - 1.25, y + 1.25)

    def pmos_well(self, x, y, width, height):
        self.box("NWell.drawing", x, y, x + width, y + height)
        self.box("Activ.drawing", x + 1.0, y + 1.0, x + 3.0, y + 2.0)
        self.box("pSD.drawing", x + 0.9, y + 0.9, x + 3.1, y + 2.1)
        self.box("GatPoly.drawing", x + 1.935, y + 0.82, x + 2.065, y + 2.18)

    def tie(self, x1, y1, x2, y2, contact=True):
        self.box("Activ.drawing", x1, y1, x2, y2)
        self.box("pSD.drawing", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        if contact:
            self.cont((x1 + x2) / 2.0, (y1 + y2) / 2.0)
            self.box("Metal1.drawing", x1, y1, x2, y2)

    # ------------------------------------------------------------------------
    #  Wiring
    # ------------------------------------------------------------------------

    def trunk(self, x, y1, y2, port):
        """Metal3 trunk with its port label at the top."""
        self.box("Metal3.drawing", x - 0.2, y1, x + 0.2, y2)
        self.box("Metal3.pin", x - 0.1, y2 - 0.4, x + 0.1, y2 - 0.2)
        self.text("Metal3.text", x, y2 - 0.3, port)

    def strap(self, x, y, trunk_x):
        """Via1 on Metal1 at (x, y), Metal2 out to a trunk, Via2 onto it."""
        self.box("Via1.drawing", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal2.drawing", min(x, trunk_x) - 0.15, y - 0.15, max(x, trunk_x) + 0.15, y + 0.15)
        self.box("Via2.drawing", trunk_x - 0.095, y - 0.095, trunk_x + 0.095, y + 0.095)

    def write(self, folder):
        self.layout.write(os.path.join(folder, "layout_%s.gds" % self.name))


# ----------------------------------------------------------------------------
#  Cases
# ----------------------------------------------------------------------------

# An isolbox with its inner p-well of 6 by 4 um at (0, 0) has its n-well ring
# out to -1.05 and (7.05, 5.05). The hole of its guard ring is 1 um larger.
HOLE = (-2.05, -2.05, 8.05, 6.05)


def guarded_isolbox(case, x, tap_y, ring_y, vdd_x, vss_x, gap=None, tie_ring=True,
                    tie_tap=True):
    case.isolbox(x, 0.0, 6.0, 4.0)
    case.ring(x + HOLE[0], HOLE[1], x + HOLE[2], HOLE[3], gap=gap)
    if tie_tap:
        case.strap(x + 6.525, tap_y, vdd_x)
    if tie_ring:
        case.strap(x + HOLE[2] + 0.3, ring_y, vss_x)


def good(name="good", tie_ring=True, tie_tap=True, gap=None, well_gap=None, labels=True):
    case = Case(name)
    guarded_isolbox(case, 0.0, 1.0, 1.5, 12.0, 10.5, gap=gap, tie_ring=tie_ring, tie_tap=tie_tap)
    case.pmos_well(-1.05, 9.0, 8.1, 3.0)
    case.ring(-2.05, 8.0, 8.05, 13.0, gap=well_gap)
    case.strap(8.35, 10.5, 10.5)
    if labels:
        case.trunk(10.5, -3.0, 15.0, "VSS")
        case.trunk(12.0, -3.0, 15.0, "VDD")
    else:
        case.box("Metal3.drawing", 10.3, -3.0, 10.7, 15.0)
        case.box("Metal3.drawing", 11.8, -3.0, 12.2, 15.0)
    return case


def two_rings(name, open_side, open_first):
    """Two guarded isolboxes side by side, one ring with a gap at y = 2."""
    case = Case(name)
    boxes = {"left": (0.0, 1.0, 1.5), "right": (12.0, 2.5, 3.0)}
    order = [open_side] + [side for side in boxes if side != open_side]
    if not open_first:
        order.reverse()
    for side in order:
        x, tap_y, ring_y = boxes[side]
        guarded_isolbox(case, x, tap_y, ring_y, 24.0, 22.5,
                        gap=2.0 if side == open_side else None)
    case.trunk(22.5, -3.0, 8.0, "VSS")
    case.trunk(24.0, -3.0, 8.0, "VDD")
    return case


def nested(name, open_inner):
    """An isolbox in two rings, one 2 um outside the other, both strapped to
    VSS; the inner or the outer one has a gap at y = 2."""
    case = Case(name)
    guarded_isolbox(case, 0.0, 1.0, 1.5, 15.0, 13.5, gap=2.0 if open_inner else None)
    case.ring(HOLE[0] - 2.0, HOLE[1] - 2.0, HOLE[2] + 2.0, HOLE[3] + 2.0,
              gap=None if open_inner else 2.0)
    case.strap(HOLE[2] + 2.3, 2.5, 13.5)
    case.trunk(13.5, -5.0, 10.0, "VSS")
    case.trunk(15.0, -5.0, 10.0, "VDD")
    return case


def lub_pair(name, far_edge):
    """Tie at x 0..1, N+ from x 5 to the far edge, both over y 0..4."""
    case = Case(name)
    case.tie(0.0, 0.0, 1.0, 4.0)
    case.box("Activ.drawing", 5.0, 1.0, far_edge, 3.0)
    return case


def lub_count():
    """Three ties, at x 0..1 and 20..21 beside the N+ (x 10..12, y 0..2) and
    one far above. A P+ tap in an nBuLay over the N+ and an uncontacted P+
    under it are no ties. The farthest N+ point is at x = 10.5, 9.5 um from
    both near ties."""
    case = Case("lub_count")
    case.tie(0.0, 0.0, 1.0, 2.0)
    case.tie(20.0, 0.0, 21.0, 2.0)
    case.tie(10.0, 30.0, 12.0, 31.0)
    case.box("Activ.drawing", 10.0, 0.0, 12.0, 2.0)
    case.box("nBuLay.drawing", 9.5, 2.5, 12.5, 4.0)
    case.tie(10.0, 3.0, 12.0, 3.5)
    case.tie(10.0, -1.5, 12.0, -1.0, contact=False)
    return case


def lub_nbulay_only():
    """An isolbox whose BN tap is the only tie within 20 um of its NMOS."""
    case = Case("lub_nbulay_only")
    case.isolbox(0.0, 0.0, 6.0, 4.0)
    case.tie(30.0, 0.0, 31.0, 4.0)
    return case


def lub_two(name, far_first):
    """N+ areas 5 and 12 um from one tie, in either order of drawing."""
    case = Case(name)
    case.tie(0.0, 0.0, 1.0, 4.0)
    areas = [(10.0, 13.0), (3.0, 6.0)]
    if not far_first:
        areas.reverse()
    for x1, x2 in areas:
        case.box("Activ.drawing", x1, 1.0, x2, 3.0)
    return case


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: layout_make_cases.py FOLDER")
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    cases = [
        good(),
        good("ring_gap", gap=2.0),
        good("well_gap", well_gap=10.0),
        good("ring_untied", tie_ring=False),
        good("tap_untied", tie_tap=False),
        good("no_labels", labels=False),
        nested("nested_open_inner", True),
        nested("nested_open_outer", False),
        lub_pair("lub_inside", 20.995),
        lub_pair("lub_past", 21.005),
        lub_count(),
        lub_nbulay_only(),
        lub_two("lub_far_first", True),
        lub_two("lub_near_first", False),
    ]
    for side in ("left", "right"):
        for first in (True, False):
            cases.append(two_rings("two_rings_%s_open_%s" % (side, "first" if first else "second"),
                                   side, first))
    for case in cases:
        case.write(folder)

    # a garbled layout: the good case cut off after half its bytes
    with open(os.path.join(folder, "layout_good.gds"), "rb") as handle:
        data = handle.read()
    with open(os.path.join(folder, "layout_garbled.gds"), "wb") as handle:
        handle.write(data[:len(data) // 2])
    print("layout_make_cases.py: %d cases in %s" % (len(cases) + 1, folder))


if __name__ == "__main__":
    main()
