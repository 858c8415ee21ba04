* study_pair_sweep_drawn: input of one AND2 as drawn, without the low-impedance pair, swept slowly up and down through A or B
.param cload=20 through_a=0
.param place=0 pair_w=2 pair_l=0.13 clamp_w=0
.include study_pair.inc
.include study_pair_sweep.inc
.end
