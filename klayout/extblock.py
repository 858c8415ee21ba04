import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Magic writes rppd without the EXTBlock that marks it as a resistor, so it
# is added here around each resistor's body and heads (Rppd.d asks 0.18 um).
path = sys.argv[1] if len(sys.argv) > 1 else globals().get("gds")
if not path:
    sys.exit("extblock.py: give the GDS file")
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
marker = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
bodies = (marker + poly.interacting(marker)).merged().sized(180).merged()
top.shapes(layout.layer(*EXTBLOCK)).insert(bodies)
layout.write(path)
print(f"extblock.py: {bodies.count()} EXTBlock shapes in {path}")
