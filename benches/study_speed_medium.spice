* study_speed_medium: ten AND2 gates, triode loads with half-width diodes, in a chain through B with {cload} fF on each output
.param cload=20
.param triode_w=1 triode_l=0.13 diode_w=1 diode_l=0.2 peak_w=0 peak_l=0 cross_w=0 pair_w=1.4
.include study_gate.inc
.include study_chain.inc
.end
