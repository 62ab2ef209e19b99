# ============================================================================
#  place.py      placement records to GDS with the kit's PCells
# ============================================================================
#
# klayout -zz -r layout/place.py -rd place=FILE.place -rd gds=FILE.gds
#
# An inst record copies a cell from its GDS, which the top cell then
# holds flat.

import os
import sys
import xml.etree.ElementTree as ET

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lyp  # noqa: E402

VIA_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
              "TopMetal1", "TopMetal2")


def fail(message):
    sys.stderr.write("place.py: %s\n" % message)
    sys.exit(1)


def kit_layers():
    path = lyp.default_path()
    if not os.path.isfile(path):
        fail("layer properties not found: %s" % path)
    try:
        return lyp.layers(path)
    except (OSError, ET.ParseError) as error:
        fail("layer properties unreadable: %s: %s" % (path, error))


def um(text, where):
    try:
        return float(text)
    except ValueError:
        fail("%s: not a number: %s" % (where, text))


def main():
    place = globals().get("place")
    gds = globals().get("gds")
    if not place or not gds:
        fail("usage: klayout -zz -r layout/place.py -rd place=FILE -rd gds=FILE")
    if not os.path.isfile(place):
        fail("placement file not found: %s" % place)

    layers = kit_layers()
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = None

    def layer(name, where):
        if name not in layers:
            fail("%s: unknown layer %s" % (where, name))
        return layout.layer(*layers[name])

    def place_pcell(cell_name, params, x, y, rotation, where):
        cell = layout.create_cell(cell_name, "SG13_dev", params)
        if cell is None:
            fail("%s: no PCell %s in SG13_dev" % (where, cell_name))
        trans = pya.DCplxTrans(1.0, rotation, False, x, y)
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    # A placed cell's pins become plain labels of the top cell, whose own
    # pins are the block's.  A label of a placed cell that names a pin of
    # the top cell is dropped, because an extractor may take any label of a
    # net as its port, and the supply must enter where the top cell's pin is.
    pin_layers = [layout.layer(*spec) for name, spec in layers.items() if name.endswith(".pin")]
    text_layers = [layout.layer(*spec) for name, spec in layers.items() if name.endswith(".text")]
    top_pins = set()
    with open(place) as handle:
        fields_before = []
        for line in handle:
            fields = line.split()
            if len(fields) == 5 and fields[0] == "label" and fields[1].endswith(".text") \
                    and len(fields_before) == 6 and fields_before[0] == "box" \
                    and fields_before[1] == fields[1][:-len(".text")] + ".pin":
                top_pins.add(fields[4])
            fields_before = fields
    instances = []

    def insert_cell(cell_name, path, x, y, rotation, mirror, where):
        if not os.path.isfile(path):
            fail("%s: layout not found: %s" % (where, path))
        source = pya.Layout()
        try:
            source.read(path)
        except RuntimeError as error:
            fail("%s: cannot read %s: %s" % (where, path, error))
        if not source.has_cell(cell_name):
            fail("%s: %s holds no cell %s" % (where, path, cell_name))
        if source.dbu != layout.dbu:
            fail("%s: %s has a database unit of %g um" % (where, path, source.dbu))
        cell = layout.create_cell(cell_name)
        cell.copy_tree(source.cell(cell_name))
        for index in pin_layers:
            cell.shapes(index).clear()
        for index in text_layers:
            named = [shape for shape in cell.shapes(index).each()
                     if shape.is_text() and shape.text_string in top_pins]
            for shape in named:
                cell.shapes(index).erase(shape)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1.0, rotation, mirror, x, y)))
        instances.append(cell_name)

    with open(place) as handle:
        for number, line in enumerate(handle, 1):
            where = "%s:%d" % (place, number)
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            kind = fields[0]
            if kind == "cell":
                top = layout.create_cell(fields[1])
                continue
            if top is None:
                fail("%s: record before the cell line" % where)
            if kind == "pcell":
                if len(fields) < 6:
                    fail("%s: short pcell record" % where)
                params = {}
                for item in fields[6:]:
                    key, _, value = item.partition("=")
                    params[key] = value
                place_pcell(fields[2], params, um(fields[3], where), um(fields[4], where),
                            um(fields[5], where), where)
            elif kind == "box":
                if len(fields) != 6:
                    fail("%s: box needs a layer and four numbers" % where)
                x1, y1, x2, y2 = (um(v, where) for v in fields[2:6])
                top.shapes(layer(fields[1], where)).insert(pya.DBox(x1, y1, x2, y2))
            elif kind == "path":
                if len(fields) < 7 or len(fields) % 2 == 0:
                    fail("%s: path needs a layer, a width and point pairs" % where)
                width = um(fields[2], where)
                values = [um(v, where) for v in fields[3:]]
                points = [pya.DPoint(values[i], values[i + 1]) for i in range(0, len(values), 2)]
                top.shapes(layer(fields[1], where)).insert(pya.DPath(points, width))
            elif kind == "via":
                if len(fields) != 6 or "x" not in fields[5]:
                    fail("%s: via needs FROM TO X Y COLUMNSxROWS" % where)
                bottom, upper = fields[1], fields[2]
                if bottom not in VIA_LAYERS or upper not in VIA_LAYERS:
                    fail("%s: unknown via layer" % where)
                columns, rows = fields[5].split("x")
                params = {"b_layer": bottom, "t_layer": upper,
                          "vn_columns": int(columns), "vn_rows": int(rows)}
                place_pcell("via_stack", params, um(fields[3], where), um(fields[4], where),
                            0.0, where)
            elif kind == "inst":
                if len(fields) != 7:
                    fail("%s: inst needs a cell, a GDS, x, y, a rotation and a mirror flag" % where)
                insert_cell(fields[1], fields[2], um(fields[3], where), um(fields[4], where),
                            um(fields[5], where), fields[6] == "1", where)
            elif kind == "label":
                if len(fields) != 5:
                    fail("%s: label needs a layer, x, y and a text" % where)
                text = pya.DText(fields[4], pya.DTrans(um(fields[2], where), um(fields[3], where)))
                top.shapes(layer(fields[1], where)).insert(text)
            else:
                fail("%s: unknown record %s" % (where, kind))

    if top is None:
        fail("%s: no cell line" % place)
    if instances:
        top.flatten(-1, True)
    os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
    layout.write(gds)
    print("place.py: wrote %s" % gds)


main()
