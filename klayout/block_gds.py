import os
import sys

import klayout.db as db

# The DEF's cells are taken from the cells' own GDS, never from their LEF
# abstracts, so that the block's DRC and LVS see every device.
if len(sys.argv) < 5:
    sys.exit("block_gds.py: give DEF MAP OUTPUT LEF... -- GDS...")
arguments = sys.argv[1:]
if "--" not in arguments:
    sys.exit("block_gds.py: separate the LEF files from the cell GDS files with --")
split = arguments.index("--")
definition, layer_map, output = arguments[:3]
# The reader takes relative LEF and GDS paths from the DEF's folder.
lefs = [os.path.abspath(path) for path in arguments[3:split]]
cells = [os.path.abspath(path) for path in arguments[split + 1:]]
if not lefs or not cells:
    sys.exit("block_gds.py: give at least one LEF file and one cell GDS file")

options = db.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = layer_map
config.lef_files = lefs
config.read_lef_with_def = False
config.macro_resolution_mode = 2
config.macro_layout_files = cells
config.produce_cell_outlines = False

layout = db.Layout()
layout.read(definition, options)

# CHECK
top = layout.top_cell()
placed = {layout.cell(instance.cell_index).name for instance in top.each_inst()}
empty = sorted(name for name in placed if layout.cell(layout.cell_by_name(name)).is_empty())
if empty:
    sys.exit(f"block_gds.py: no layout for {', '.join(empty)}")

layout.write(output)
print(f"block_gds.py: {top.name} with {len(placed)} kinds of cell, vias included, in {output}")
