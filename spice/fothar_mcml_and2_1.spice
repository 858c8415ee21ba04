.subckt fothar_mcml_and2_1 A A_N B B_N Y Y_N VBN VBP VDD VSS
* LOADS
XPY Y VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XPN Y_N VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XDY Y Y VDD VDD sg13_lv_pmos w=2u l=0.2u
XDN Y_N Y_N VDD VDD sg13_lv_pmos w=2u l=0.2u

* UPPER PAIR
XUA Y_N A S1 VSS sg13_lv_nmos w=2u l=0.13u
XUAN Y A_N S1 VSS sg13_lv_nmos w=2u l=0.13u
* The added device keeps the B_N branch as tall as the A.B branch, so both
* outputs see the same stack when A and B_N switch together.
XUD Y VDD S2 VSS sg13_lv_nmos w=2u l=0.13u

* LOWER PAIR
XLB S1 B T VSS sg13_lv_nmos w=2u l=0.13u
XLBN S2 B_N T VSS sg13_lv_nmos w=2u l=0.13u

* TAIL
XT T VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4
.ends
