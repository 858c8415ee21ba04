* study_speed_lean: ten AND2 gates, triode loads alone, in a chain through B with {cload} fF on each output
.param cload=20
.param triode_w=1 triode_l=0.13 diode_w=0 diode_l=0 peak_w=0 peak_l=0 cross_w=0 pair_w=2
.include study_gate.inc
.include study_chain.inc
.end
