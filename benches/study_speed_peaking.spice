* study_speed_peaking: ten AND2 gates, diode loads peaked by a gate resistor, in a chain through B with {cload} fF on each output
.param cload=20
.param triode_w=1 triode_l=0.13 diode_w=2 diode_l=0.2 peak_w=0.15 peak_l=0.3 cross_w=0 pair_w=2
.include study_gate.inc
.include study_chain.inc
.end
