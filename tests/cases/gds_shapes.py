# ============================================================================
#  gds_shapes.py      cells, pins and texts of a GDS for the tests
# ============================================================================
#
# gds_shapes.py FILE.gds: one line per cell, then "pin LAYER X1 Y1 X2 Y2"
# for each pin shape and "text LAYER X Y STRING" for each text of the top
# cell, layers by the kit's names.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "layout"))
import lyp  # noqa: E402

names = {spec: name for name, spec in lyp.layers(lyp.default_path()).items()}
layout = db.Layout()
layout.read(sys.argv[1])
for cell in layout.each_cell():
    print("cell %s" % cell.name)
top = layout.top_cell()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    name = names.get((info.layer, info.datatype), "%d/%d" % (info.layer, info.datatype))
    for shape in top.shapes(index).each():
        if shape.is_text():
            text = shape.dtext
            print("text %s %.3f %.3f %s" % (name, text.x, text.y, text.string))
        elif name.endswith(".pin"):
            box = shape.dbbox()
            print("pin %s %.3f %.3f %.3f %.3f" % (name, box.left, box.bottom, box.right, box.top))
