source ../tcl/draw.tcl

# The substrate tie of one site has less pSD than pSD.k asks of a lone cell,
# as in the kit's own fill cell; in a row it merges with its neighbours' ties.
draw::begin fothar_fill_1 0.48 "CORE SPACER"
draw::frame 0.48 1.75 1 2
draw::finish fothar_fill_1
