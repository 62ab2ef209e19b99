#!/usr/bin/env python3
# ============================================================================
#  check_layout.py      guard ring, isolbox tie, LU.b and wide-line checks
# ============================================================================
#
# check_layout.py CONFIG.toml ?--checks rings,isolbox,lub,wide?
# check_layout.py --gds FILE --cell NAME ?--checks rings,isolbox,lub,wide?

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ET

import lyp

try:
    import tomllib
except ImportError:
    tomllib = None

try:
    import klayout.db as db
except ImportError:
    db = None

# The wide-line check runs only when named, so the default run (make
# check-rings and the fault builds) keeps its rings, isolbox and LU.b output.
DEFAULT_CHECKS = ("rings", "isolbox", "lub")
CHECKS         = DEFAULT_CHECKS + ("wide",)

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS   = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

LAYERS = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "nSD.block",
          "NWell.drawing", "nBuLay.drawing", "PWell.block", "DigiSub.drawing",
          "SalBlock.drawing", "PolyRes.drawing", "RES.drawing", "IND.drawing") \
    + tuple("%s.%s" % (metal, kind) for metal in METALS
            for kind in ("drawing", "filler", "slit", "res", "text")) \
    + tuple("%s.drawing" % via for via in VIAS)

CIRCLE_POINTS = 512         # chords 0.4 nm inside the circle at 20 um
RING_SEARCH   = 5.0         # um around a guarded object for an open ring
GAP_CLOSINGS  = (3, 10, 25, 50, 125, 250, 500, 1000, 2500)    # dbu

# Wide-line spacing of the kit's layout rules (5.16, 5.17 and 5.25) and of
# its values in sg13g2_tech_default.json: a space below the limit beside the
# part of a line wider than the width, over a parallel run longer than the
# run, all in um. TM2.bR is the kit's recommended rule and is not checked
# within IND.
WIDE_RULES = (
    # layer        rule      space   width    run
    ("Metal1",    "M1.e",     0.22,   0.30,   1.0),
    ("Metal1",    "M1.f",     0.60,  10.00,  10.0),
    ("Metal2",    "M2.e",     0.24,   0.39,   1.0),
    ("Metal2",    "M2.f",     0.60,  10.00,  10.0),
    ("Metal3",    "M3.e",     0.24,   0.39,   1.0),
    ("Metal3",    "M3.f",     0.60,  10.00,  10.0),
    ("Metal4",    "M4.e",     0.24,   0.39,   1.0),
    ("Metal4",    "M4.f",     0.60,  10.00,  10.0),
    ("Metal5",    "M5.e",     0.24,   0.39,   1.0),
    ("Metal5",    "M5.f",     0.60,  10.00,  10.0),
    ("TopMetal2", "TM2.bR",   5.00,   5.00,  50.0),
)
WIDE_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")


class CheckError(Exception):
    """A check that cannot run."""


# ----------------------------------------------------------------------------
#  Formatting
# ----------------------------------------------------------------------------

def um(value, dbu):
    return "%.3f" % (value * dbu)


def where(box, dbu):
    return "(%s, %s; %s, %s)" % (um(box.left, dbu), um(box.bottom, dbu),
                                 um(box.right, dbu), um(box.top, dbu))


def point(box, dbu):
    center = box.center()
    return "(%.2f, %.2f)" % (center.x * dbu, center.y * dbu)


def plural(count, word):
    return "%d %s%s" % (count, word, "" if count == 1 else "s")


def isolbox_count(count):
    return "%d isolbox%s" % (count, "" if count == 1 else "es")


# ----------------------------------------------------------------------------
#  Kit layer table
# ----------------------------------------------------------------------------

def kit_layers(path):
    if not os.path.isfile(path):
        raise CheckError("layer table not found: %s" % path)
    try:
        table = lyp.layers(path)
    except (OSError, ET.ParseError) as error:
        raise CheckError("layer table unreadable: %s: %s" % (path, error))
    missing = [name for name in LAYERS if name not in table]
    if missing:
        raise CheckError("layer table %s lacks %s" % (path, ", ".join(missing)))
    return table


# ----------------------------------------------------------------------------
#  Layout and connectivity
# ----------------------------------------------------------------------------

class Cell:
    """One top cell, flattened, with its derived layers and nets."""

    def __init__(self, gds, name, table):
        if not os.path.isfile(gds):
            raise CheckError("cannot read %s: no such file" % gds)
        self.layout = db.Layout()
        try:
            self.layout.read(gds)
        except RuntimeError as error:
            raise CheckError("cannot read %s: %s" % (gds, str(error).split("\n")[0]))
        top = self.layout.cell(name)
        if top is None:
            raise CheckError("%s has no cell %s" % (gds, name))
        if top.bbox().empty():
            raise CheckError("cell %s in %s is empty" % (name, gds))
        self.dbu = self.layout.dbu
        self.name = name
        self.index = {key: self.layout.layer(*table[key]) for key in LAYERS}

        # port labels of the top cell only, before the flattening
        self.labels = []
        for metal in METALS:
            for shape in top.shapes(self.index[metal + ".text"]).each():
                if shape.is_text():
                    self.labels.append((metal, shape.text.string, shape.text.trans.disp))

        self.layout.flatten(top.cell_index(), -1, True)
        self.top = top
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        self.derive()
        self.connect()

    def raw(self, key):
        return self.l2n.make_polygon_layer(self.index[key], key)

    def flat(self, key):
        """One layer of the flattened top cell as a plain merged region."""
        return db.Region(self.top.begin_shapes_rec(self.index[key])).merged()

    def derive(self):
        l2n = self.l2n
        activ = self.raw("Activ.drawing")
        gatpoly = self.raw("GatPoly.drawing")
        psd = self.raw("pSD.drawing")
        nwell = self.raw("NWell.drawing")
        nbulay = self.raw("nBuLay.drawing")
        digisub = self.raw("DigiSub.drawing")
        salblock = self.raw("SalBlock.drawing")
        res_mark = self.raw("PolyRes.drawing") + self.raw("RES.drawing")

        # wells and implants, as the kit's DRC deck derives them
        chip = db.Region(self.top.bbox())
        digisub_gap = digisub - digisub.sized(-1)
        self.pwell = (chip - self.raw("PWell.block") - nwell - digisub_gap).merged()
        self.nwell = nwell.merged()
        self.nbulay = nbulay.merged()
        self.passive = activ.is_empty() and gatpoly.is_empty() and nwell.is_empty() \
            and nbulay.is_empty()
        nactiv = activ - psd - self.raw("nSD.block")
        pactiv = activ & psd
        self.nplus = (nactiv & self.pwell).merged()
        self.ptap = (pactiv & self.pwell).merged()
        self.ring = (self.ptap - nbulay - gatpoly).merged()
        self.pgate = (pactiv & gatpoly & nwell) - res_mark
        self.ring_tap = ((nactiv & nwell) - gatpoly).merged()
        self.cont = self.raw("Cont.drawing")

        # conductors: diffusion without the channel, poly without resistors
        self.ndiff = nactiv - gatpoly
        self.pdiff = pactiv - gatpoly
        self.poly = gatpoly - res_mark
        self.abutment = ((self.ndiff - salblock).edges() & (self.pdiff - salblock).edges()) \
            .extended(1, 1, 1, 1, False)
        for name in ("ndiff", "pdiff", "poly", "abutment", "ring", "ring_tap"):
            l2n.register(getattr(self, name), name)

        self.metal = {}
        self.text = {}
        for metal in METALS:
            drawn = self.raw(metal + ".drawing") + self.raw(metal + ".filler")
            region = drawn - self.raw(metal + ".slit") - self.raw(metal + ".res")
            l2n.register(region, metal)
            self.metal[metal] = region
            self.text[metal] = l2n.make_text_layer(self.index[metal + ".text"], metal + "_text")
        self.via = {via: self.raw(via + ".drawing") for via in VIAS}

    def connect(self):
        l2n = self.l2n
        for region in (self.ndiff, self.pdiff, self.poly, self.cont, self.ring, self.ring_tap):
            l2n.connect(region)
        for region in (self.ndiff, self.pdiff, self.poly, self.ring, self.ring_tap):
            l2n.connect(region, self.cont)
        l2n.connect(self.ring, self.pdiff)
        l2n.connect(self.ring_tap, self.ndiff)
        l2n.connect(self.abutment)
        l2n.connect(self.abutment, self.ndiff)
        l2n.connect(self.abutment, self.pdiff)
        l2n.connect(self.cont, self.metal["Metal1"])
        for metal in METALS:
            l2n.connect(self.metal[metal])
            l2n.connect(self.metal[metal], self.text[metal])
        for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
            l2n.connect(self.via[via])
            l2n.connect(self.metal[lower], self.via[via])
            l2n.connect(self.via[via], self.metal[upper])
        l2n.extract_netlist()

    def net_at(self, region, polygon):
        """The net of a polygon of a conductor layer, probed inside it."""
        pieces = polygon.decompose_trapezoids()
        corners = list(pieces[0].each_point())
        x = sum(corner.x for corner in corners) / len(corners)
        y = sum(corner.y for corner in corners) / len(corners)
        return self.l2n.probe_net(region, db.DPoint(x * self.dbu, y * self.dbu))

    def port_nets(self, port):
        """Cluster ids of every net that carries the port label."""
        nets = set()
        found = False
        for metal, text, position in self.labels:
            if text != port:
                continue
            found = True
            net = self.l2n.probe_net(self.metal[metal],
                                     db.DPoint(position.x * self.dbu, position.y * self.dbu))
            if net is not None:
                nets.add(net.cluster_id)
        if not found:
            raise CheckError("no %s port label on metal in the top cell" % port)
        if not nets:
            raise CheckError("the %s port label does not sit on its metal" % port)
        return nets

    def net_name(self, net):
        if net is None:
            return "no net"
        return "net %s" % net.name if net.name else "an unlabelled net"


# ----------------------------------------------------------------------------
#  Check 1: guard rings closed and tied to VSS
# ----------------------------------------------------------------------------

def isolboxes(cell):
    """Every nBuLay region with the n-well ring over it, left to right."""
    boxes = []
    for polygon in cell.nbulay.each():
        region = db.Region(polygon)
        boxes.append((region + cell.nwell.interacting(region)).merged())
    return sorted(boxes, key=lambda region: (region.bbox().left, region.bbox().bottom))


def pmos_wells(cell):
    wells = cell.nwell.not_interacting(cell.nbulay).interacting(cell.pgate)
    regions = [db.Region(polygon) for polygon in wells.each()]
    return sorted(regions, key=lambda region: (region.bbox().left, region.bbox().bottom))


def enclosing(rings, target):
    """The ring polygons that hold the whole target in one of their holes."""
    found = []
    for polygon in rings.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (target - inside).is_empty():
                found.append(polygon)
                break
    return found


def gap_of(nearby, target, dbu):
    """Where the P+ of a region would close around the target once its
    gaps are bridged: the ring's extent and the gaps, or None when no
    closing of GAP_CLOSINGS makes it hold the target."""
    for closing in GAP_CLOSINGS:
        closed = nearby.sized(closing).sized(-closing).merged()
        holders = enclosing(closed, target)
        if holders:
            held = db.Region(holders[0])
            ring = nearby.interacting(held)
            gaps = (held - nearby).merged()
            spots = ", ".join(where(gap.bbox(), dbu) for gap in
                              sorted(gaps.each(), key=lambda gap: (gap.bbox().left, gap.bbox().bottom)))
            return "P+ ring %s has a gap at %s" % (where(ring.bbox(), dbu), spots)
    return None


def describe_open(cell, name, target):
    """A message for a guarded object that no closed ring holds."""
    dbu = cell.dbu
    search = int(round(RING_SEARCH / dbu))
    nearby = cell.ring.interacting(target.sized(search)).merged()
    head = "guard ring open around %s %s" % (name, where(target.bbox(), dbu))
    if nearby.is_empty():
        return "%s: no P+ Activ within %.1f um" % (head, RING_SEARCH)
    gap = gap_of(nearby, target, dbu)
    if gap is not None:
        return "%s: %s" % (head, gap)
    return "%s: P+ Activ at %s does not close" % (head, where(nearby.bbox(), dbu))


def open_rings_around(cell, name, target):
    """Messages for each piece of P+ near a target that is held by a closed
    ring and would itself close around it with its gaps bridged: an open
    ring, nested inside or around a closed one."""
    dbu = cell.dbu
    search = int(round(RING_SEARCH / dbu))
    found = []
    for polygon in cell.ring.interacting(target.sized(search)).each():
        piece = db.Region(polygon)
        if enclosing(piece, target):
            continue
        gap = gap_of(piece, target, dbu)
        if gap is not None:
            found.append("guard ring open around %s %s: %s"
                         % (name, where(target.bbox(), dbu), gap))
    return found


def check_rings(cell, vss):
    dbu = cell.dbu
    failures = []
    targets = [("isolbox", region) for region in isolboxes(cell)] \
        + [("n-well", region) for region in pmos_wells(cell)]
    if not targets:
        raise CheckError("no isolbox and no PMOS n-well to guard")

    # closure first, so an open ring is named even without a VSS label
    held = {}
    for name, target in targets:
        rings = enclosing(cell.ring, target)
        if not rings:
            failures.append(describe_open(cell, name, target))
            continue
        failures += open_rings_around(cell, name, target)
        for polygon in rings:
            held.setdefault(str(polygon), (polygon, []))[1].append(
                "%s %s" % (name, where(target.bbox(), dbu)))

    closed = len(held)
    tied = 0
    vss_nets = set()
    if held:
        try:
            vss_nets = cell.port_nets(vss)
        except CheckError as error:
            failures.append("cannot check the guard ring ties: %s" % error)
            held = {}
    for polygon, guarded in held.values():
        net = cell.net_at(cell.ring, polygon)
        if net is None or net.cluster_id not in vss_nets:
            failures.append("guard ring not tied to %s: P+ ring %s around %s is on %s"
                            % (vss, where(polygon.bbox(), dbu), guarded[0], cell.net_name(net)))
        else:
            tied += 1
    boxes = sum(1 for name, _ in targets if name == "isolbox")
    report = "guard rings: %s (%d tied to %s) around %s and %s" % (
        plural(closed, "closed ring"), tied, vss, isolbox_count(boxes),
        plural(len(targets) - boxes, "PMOS n-well"))
    return report, failures


# ----------------------------------------------------------------------------
#  Check 2: isolbox n-well rings tied to VDD
# ----------------------------------------------------------------------------

def check_isolbox(cell, vdd):
    dbu = cell.dbu
    failures = []
    boxes = isolboxes(cell)
    if not boxes:
        return "isolbox rings: no isolbox in the cell, none to tie", failures
    try:
        vdd_nets = cell.port_nets(vdd)
    except CheckError as error:
        failures.append("cannot check the isolbox ring ties: %s" % error)
        return "isolbox rings: %s" % isolbox_count(len(boxes)), failures
    taps = 0
    for box in boxes:
        wells = cell.nwell.interacting(box) & box
        name = "isolbox %s" % where(box.bbox(), dbu)
        pieces = list(cell.ring_tap.interacting(wells & cell.nbulay).each())
        if not pieces:
            failures.append("isolbox ring not tied to %s: %s has no N+ ring tap" % (vdd, name))
            continue
        for polygon in pieces:
            taps += 1
            net = cell.net_at(cell.ring_tap, polygon)
            if net is None or net.cluster_id not in vdd_nets:
                failures.append("isolbox ring not tied to %s: %s ring tap %s is on %s"
                                % (vdd, name, where(polygon.bbox(), dbu), cell.net_name(net)))
    report = "isolbox rings: %s, %s checked against %s" % (
        isolbox_count(len(boxes)), plural(taps, "ring tap"), vdd)
    return report, failures


# ----------------------------------------------------------------------------
#  Check 3: LU.b from substrate ties outside nBuLay
# ----------------------------------------------------------------------------

def reach(ties, radius):
    """Every point within radius (dbu) of a tie."""
    if radius <= 0:
        return ties

    # Region.minkowski_sum with a fine circle takes seconds a call, so the
    # sum is built from a band along every edge and a disc on every corner.
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    area = ties.dup()
    area += ties.edges().extended(0, 0, radius, radius, False)
    for polygon in ties.each():
        corners = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            corners += list(polygon.each_point_hole(hole))
        for corner in corners:
            area.insert(circle.moved(corner.x, corner.y))
    return area.merged()


def largest(area, ties, limit, span):
    """Largest distance (dbu) from a point of area to a tie, to one dbu,
    and the spot where it is reached."""

    def uncovered(radius):
        return area - reach(ties, radius)

    low, high = 0, limit
    if uncovered(0).is_empty():
        return 0, area.bbox()
    if not uncovered(limit).is_empty():
        low, high = limit, 2 * limit
        while not uncovered(high).is_empty() and high < span:
            low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    spots = sorted(uncovered(low).each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom))
    return high, spots[0].bbox()


def check_lub(cell, limit_um):
    dbu = cell.dbu
    failures = []
    nplus = cell.nplus
    if nplus.is_empty():
        raise CheckError("no N+ Activ outside NWell for LU.b")
    outside = (cell.ptap - cell.nbulay).merged()
    ties = outside.interacting(cell.cont)
    in_nbulay = (cell.ptap & cell.nbulay).merged().count()
    bare = outside.not_interacting(cell.cont).count()
    if ties.is_empty():
        failures.append("LU.b: no contacted substrate tie outside nBuLay for the N+ Activ at %s"
                        % where(nplus.bbox(), dbu))
        return "LU.b: 0 ties outside nBuLay counted", failures

    limit = int(round(limit_um / dbu))
    span = int(math.hypot(cell.top.bbox().width(), cell.top.bbox().height())) + 1
    distance, spot = largest(nplus, ties, limit, span)
    report = "LU.b: %s outside nBuLay counted (%d in nBuLay and %d without Cont not counted), " \
             "largest distance %s um at %s, limit %g um" % (
                 plural(ties.count(), "tie"), in_nbulay, bare, um(distance, dbu), point(spot, dbu),
                 limit_um)

    # each N+ area with parts beyond the limit, with its own largest distance
    if distance > limit:
        beyond = nplus - reach(ties, limit)
        areas = sorted(nplus.interacting(beyond).each(),
                       key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        for polygon in areas:
            own, spot = largest(db.Region(polygon), ties, limit, span)
            failures.append("LU.b: N+ Activ %s reaches %s um from the nearest substrate tie "
                            "outside nBuLay, at %s, limit %g um"
                            % (where(polygon.bbox(), dbu), um(own, dbu), point(spot, dbu), limit_um))
    return report, failures


# ----------------------------------------------------------------------------
#  Check 4: wide-line spacing
# ----------------------------------------------------------------------------

def wide_part(metal, width, dbu):
    """The part of the metal wider than width (um): an opening by half of it."""
    half = int(round(width / 2.0 / dbu))
    return metal.sized(-half).sized(half)


def run_beside(edge, other, rims):
    """Parallel run (dbu) of the parts of other that lie on a wide part's
    outline, projected onto edge."""
    direction = edge.d()
    length = edge.length()
    if length == 0:
        return 0
    longest = 0
    for piece in (db.Edges([other]) & rims).each():
        ends = [((end.x - edge.p1.x) * direction.x + (end.y - edge.p1.y) * direction.y) / length
                for end in (piece.p1, piece.p2)]
        longest = max(longest, min(max(ends), length) - max(min(ends), 0))
    return longest


def shape_at(metal, edge):
    """The metal shape whose outline holds the edge."""
    for polygon in metal.interacting(db.Edges([edge])).each():
        return polygon
    raise CheckError("no metal shape holds the measured edge %s" % edge)


def check_wide(cell):
    dbu = cell.dbu
    failures = []
    metals = {layer: cell.flat(layer + ".drawing") for layer in WIDE_LAYERS}
    if all(metal.is_empty() for metal in metals.values()):
        raise CheckError("no drawn metal on %s for the wide-line rules" % ", ".join(WIDE_LAYERS))
    ind = cell.flat("IND.drawing")

    wide_shapes = {}
    over_ten = 0
    for layer, rule, space, width, run in WIDE_RULES:
        metal = metals[layer]
        if metal.is_empty():
            continue

        # Metal fillers have rules of their own (MnFil, TMnFil), so only the
        # drawing layer is measured, as the kit's deck does.
        wide = wide_part(metal - ind if layer == "TopMetal2" else metal, width, dbu)
        if rule.endswith(".f"):
            over_ten += metal.interacting(wide).count()
        else:
            wide_shapes[layer] = metal.interacting(wide).count()
        if wide.is_empty():
            continue

        # A separation check of the metal against its own wide part misses
        # two wide lines facing each other, because the shielding stops at
        # the coincident edges of the two inputs (the kit's deck drops them
        # the same way). The space check of the metal alone keeps them, and
        # the run is taken along the outline of the wide part.
        rims = wide.edges() & metal.edges()
        limit = int(round(space / dbu))
        longer = int(round(run / dbu))
        found = []
        for pair in metal.space_check(limit, False, db.Metrics.Euclidian).each():
            length = max(run_beside(pair.first, pair.second, rims),
                         run_beside(pair.second, pair.first, rims))
            if length <= longer:
                continue
            boxes = sorted((shape_at(metal, edge).bbox() for edge in (pair.first, pair.second)),
                           key=lambda box: (box.left, box.bottom, box.right, box.top))
            if boxes[0] == boxes[1]:
                shapes = "within %s" % where(boxes[0], dbu)
            else:
                shapes = "between %s and %s" % (where(boxes[0], dbu), where(boxes[1], dbu))
            spot = pair.bbox()
            found.append(((spot.left, spot.bottom, spot.right, spot.top),
                          "%s: %s space %s um over a run of %s um %s at %s, "
                          "limit %g um beside a line wider than %g um over more than %g um"
                          % (rule, layer, um(pair.distance(), dbu), um(length, dbu),
                             shapes, where(spot, dbu), space, width, run)))
        failures += [message for _, message in sorted(found)]

    counted = ", ".join("%s %d" % (layer, count) for layer, count in wide_shapes.items() if count)
    report = "wide lines: %s%s, %d of them over 10 um, %s" % (
        plural(sum(wide_shapes.values()), "wide shape"), " (%s)" % counted if counted else "",
        over_ten, plural(len(failures), "short space"))
    return report, failures


# ----------------------------------------------------------------------------
#  Cells
# ----------------------------------------------------------------------------

def check_cell(gds, name, table, options):
    """Runs the chosen checks on one cell and returns True when all pass."""
    prefix = "check_layout: %s:" % name
    try:
        cell = Cell(gds, name, table)
        results = []
        device_checks = [check for check in options.checks if check in DEFAULT_CHECKS]
        if name in options.passive and device_checks:
            # a cell of capacitors and wiring alone has no ring, tie or N+
            # to judge, which holds only while it draws no device layer
            if not cell.passive:
                raise CheckError("listed as passive, but the cell draws Activ, GatPoly, NWell or nBuLay")
            results.append(("%s: no Activ, GatPoly, NWell or nBuLay in this passive cell, nothing to judge"
                            % ", ".join(device_checks), []))
            options = argparse.Namespace(**vars(options))
            options.checks = [check for check in options.checks if check not in DEFAULT_CHECKS]
        if "rings" in options.checks:
            results.append(check_rings(cell, options.vss))
        if "isolbox" in options.checks:
            results.append(check_isolbox(cell, options.vdd))
        if "lub" in options.checks:
            results.append(check_lub(cell, options.limit))
        if "wide" in options.checks:
            results.append(check_wide(cell))
    except CheckError as error:
        print("%s cannot check: %s" % (prefix, error))
        print("%s FAILED" % prefix)
        return False

    failed = False
    for report, failures in results:
        print("%s %s" % (prefix, report))
        for failure in failures:
            print("%s %s" % (prefix, failure))
            failed = True
    print("%s %s" % (prefix, "FAILED" if failed else "passed"))
    return not failed


def config_cells(path):
    """(cell, gds) of every library cell in the listed order, gds None for
    a cell without a layout."""
    if tomllib is None:
        raise CheckError("this Python has no tomllib to read %s" % path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise CheckError("cannot read %s: %s" % (path, error.strerror))
    except tomllib.TOMLDecodeError as error:
        raise CheckError("cannot parse %s: %s" % (path, error))
    library = config.get("library", {})
    cells = library.get("cells")
    pattern = library.get("layout")
    if not isinstance(cells, list) or not cells or not isinstance(pattern, str) \
            or not all(isinstance(cell, str) for cell in cells):
        raise CheckError("%s: [library] needs a list of cells and a layout pattern" % path)
    overrides = {entry.get("name"): entry for entry in config.get("cell", [])
                 if isinstance(entry, dict)}
    chosen = []
    for cell in cells:
        layout = overrides.get(cell, {}).get("layout", pattern)
        if not isinstance(layout, str):
            raise CheckError("%s: the layout of cell %s is no path" % (path, cell))
        chosen.append((cell, layout.replace("{cell}", cell) if layout else None))
    if all(gds is None for _, gds in chosen):
        raise CheckError("%s: no library cell has a layout" % path)
    return chosen


def main():
    parser = argparse.ArgumentParser(description="guard ring, isolbox tie, LU.b and wide-line checks")
    parser.add_argument("config", nargs="?", help="sign-off configuration with a [library]")
    parser.add_argument("--gds", help="one layout, with --cell")
    parser.add_argument("--cell", help="top cell of --gds")
    parser.add_argument("--checks", default=",".join(DEFAULT_CHECKS))
    parser.add_argument("--vss", default="VSS")
    parser.add_argument("--vdd", default="VDD")
    parser.add_argument("--limit", type=float, default=20.0, help="LU.b distance in um")
    parser.add_argument("--lyp", default=lyp.default_path())
    parser.add_argument("--passive", default="", help="cells of capacitors and wiring alone, comma-separated")
    options = parser.parse_args()
    options.checks = [check for check in options.checks.split(",") if check]
    options.passive = [cell for cell in options.passive.split(",") if cell]

    # inputs
    try:
        if db is None:
            raise CheckError("%s has no klayout module" % sys.executable)
        unknown = [check for check in options.checks if check not in CHECKS]
        if unknown or not options.checks:
            raise CheckError("unknown check %s, choose from %s"
                             % (",".join(unknown), ",".join(CHECKS)))
        if options.config and options.gds:
            raise CheckError("give either a configuration or --gds, not both")
        if options.gds:
            if not options.cell:
                raise CheckError("--gds needs --cell")
            cells = [(options.cell, options.gds)]
        elif options.config:
            cells = config_cells(options.config)
        else:
            raise CheckError("give a configuration or --gds with --cell")
        table = kit_layers(options.lyp)
    except CheckError as error:
        print("check_layout: cannot check: %s" % error)
        return 1

    # the first failing cell stops the run
    for name, gds in cells:
        if gds is None:
            print("check_layout: %s: no layout, not checked" % name)
        elif not check_cell(gds, name, table, options):
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
