.subckt fothar_test_tie_swapped HI LO VDD VSS
rhi HI VSS 10k
rlo LO VDD 10k
rleak VDD VSS 1.44meg
.ends
