"""Adds EXTBlock (111/0) over each rppd in the GDS that layout/core.tcl writes.

Magic's GDS for IHP SG13G2 leaves this layer out, and without it the kit's
LVS deck sees no resistor. The block covers the resistor's poly (5/0 and
PolyRes 128/0) of each rppd cell, grown by 0.18 um as the kit's cell draws it.

    $PYTHON_EXE layout/extblock.py build/layout/core.gds
"""
import sys
import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: extblock.py FILE.gds")
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = [layout.find_layer(5, 0), layout.find_layer(128, 0)]
ext = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))
done = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    box = db.Box()
    for li in poly:
        if li is not None:
            box += cell.bbox_per_layer(li)
    if box.empty():
        sys.exit(f"extblock.py: cell {cell.name} has no poly")
    cell.shapes(ext).insert(box.enlarged(grow, grow))
    done += 1
if done == 0:
    sys.exit("extblock.py: no rppd cell in " + path)
layout.write(path)
print(f"extblock.py: EXTBlock over {done} rppd cell(s) in {path}")
