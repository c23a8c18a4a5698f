# Prints the NWell profile of a cell in a GDS: bottom and top, and how far
# it reaches past the left and right ends of the Metal1 rails, in um.
import sys

import klayout.db as db

path, name = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(path)
if not layout.has_cell(name):
    sys.exit(f"nwell_profile: {path} has no cell {name}")
cell = layout.cell(name)
nwell = db.Region(cell.begin_shapes_rec(layout.layer(31, 0))).merged()
metal = db.Region(cell.begin_shapes_rec(layout.layer(8, 0))).merged()
if nwell.is_empty() or metal.is_empty():
    sys.exit(f"nwell_profile: {name} has no NWell or no Metal1")
well = nwell.bbox()
rails = metal.bbox()
unit = layout.dbu
print(f"{well.bottom * unit:.3f} {well.top * unit:.3f} "
      f"{(rails.left - well.left) * unit:.3f} {(well.right - rails.right) * unit:.3f}")
