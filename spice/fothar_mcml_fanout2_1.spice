.subckt fothar_mcml_fanout2_1 A A_N Y1 Y1_N Y2 Y2_N VBN VBP VDD VSS
* RECEIVER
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

* FIRST OUTPUT
* Each output draws its own tail from Y1_N or Y2_N while A is 1.
XF1 Y1_N QA T1 VSS sg13_lv_nmos w=2u l=0.13u
XF1N Y1 QA_N T1 VSS sg13_lv_nmos w=2u l=0.13u
XT1 T1 VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4

* SECOND OUTPUT
XF2 Y2_N QA T2 VSS sg13_lv_nmos w=2u l=0.13u
XF2N Y2 QA_N T2 VSS sg13_lv_nmos w=2u l=0.13u
XT2 T2 VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4
.ends
