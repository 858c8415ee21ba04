source ../tcl/draw.tcl

# A substrate tie one site wide is below the least pSD area (pSD.k), so the
# fill cell has none; it holds no device that would need one.
draw::begin fothar_fill_1 0.48 "CORE SPACER"
draw::frame 0.48 2.2 1 2 0
draw::finish fothar_fill_1
