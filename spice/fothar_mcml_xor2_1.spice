.subckt fothar_mcml_xor2_1 A A_N B B_N Y Y_N VBN VBP VDD VSS
* RECEIVER OF A
* A is 1 while the driving cell draws its tail current from A_N.
XPA QA VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XPAN QA_N VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XDA QA QA VDD VDD sg13_lv_pmos w=2u l=0.2u
XDAN QA_N QA_N VDD VDD sg13_lv_pmos w=2u l=0.2u
XXA QA QA_N A VSS sg13_lv_nmos w=3u l=0.13u
XXAN QA_N QA A_N VSS sg13_lv_nmos w=3u l=0.13u
* The clamps hold the idle wire near its load, so the pair cannot latch.
XKA QA VDD A VSS sg13_lv_nmos w=0.5u l=0.13u
XKAN QA_N VDD A_N VSS sg13_lv_nmos w=0.5u l=0.13u

* RECEIVER OF B
XPB QB VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XPBN QB_N VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XDB QB QB VDD VDD sg13_lv_pmos w=2u l=0.2u
XDBN QB_N QB_N VDD VDD sg13_lv_pmos w=2u l=0.2u
XXB QB QB_N B VSS sg13_lv_nmos w=3u l=0.13u
XXBN QB_N QB B_N VSS sg13_lv_nmos w=3u l=0.13u
XKB QB VDD B VSS sg13_lv_nmos w=0.5u l=0.13u
XKBN QB_N VDD B_N VSS sg13_lv_nmos w=0.5u l=0.13u

* UPPER PAIRS
* The cell draws its tail from Y_N while Y is 1. With B at 1 the current
* runs through S1 and Y follows A_N; with B at 0 through S2 and Y follows A.
XU1 Y QA S1 VSS sg13_lv_nmos w=2u l=0.13u
XU1N Y_N QA_N S1 VSS sg13_lv_nmos w=2u l=0.13u
XU2 Y_N QA S2 VSS sg13_lv_nmos w=2u l=0.13u
XU2N Y QA_N S2 VSS sg13_lv_nmos w=2u l=0.13u

* LOWER PAIR
XLB S1 QB T VSS sg13_lv_nmos w=2u l=0.13u
XLBN S2 QB_N T VSS sg13_lv_nmos w=2u l=0.13u

* TAIL
XT T VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4
.ends
