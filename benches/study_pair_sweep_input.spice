* study_pair_sweep_input: input of one AND2 wired to the loads and low-impedance pair at the next gate's inputs, swept slowly up and down through A or B
.param cload=20 through_a=0
.param place=2 pair_w=2 pair_l=0.13 clamp_w=0
.include study_pair.inc
.include study_pair_sweep.inc
.end
