# Prints every Via1 (19/0) rectangle of a cell in a GDS, one a line as
# "x1 y1 x2 y2" in um, sorted; a test case of the template's LEF obstructions.
import sys

import klayout.db as db

path, name = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(path)
if not layout.has_cell(name):
    sys.exit(f"via1_shapes: {path} has no cell {name}")
cell = layout.cell(name)
unit = layout.dbu
boxes = []
for shape in db.Region(cell.begin_shapes_rec(layout.layer(19, 0))).each():
    box = shape.bbox()
    boxes.append((box.left * unit, box.bottom * unit, box.right * unit, box.top * unit))
for box in sorted(boxes):
    print("%.3f %.3f %.3f %.3f" % box)
