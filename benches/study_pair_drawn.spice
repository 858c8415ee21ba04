* study_pair_drawn: ten AND2 gates as drawn, without the low-impedance pair, in a chain through A or B with {cload} fF on each wire, the sixth's true and complement wire {extra_true} and {extra_complement} fF more
.param cload=20 extra_true=0 extra_complement=0 through_a=0
.param place=0 pair_w=2 pair_l=0.13 clamp_w=0
.include study_pair.inc
.include study_pair_chain.inc
.end
