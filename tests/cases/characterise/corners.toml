kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/test_typ.lib"]

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
lib = ["lib/test_slow.lib"]

[[spec]]
name = "row"
at = {temp = [-40, 125]}
