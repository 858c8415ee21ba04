* fothar_test_gate, extracted by Magic
.subckt fothar_test_gate A A_N B B_N Y Y_N VBN VBP VDD VSS
X0 Y_N qa s1 VSS sg13_lv_nmos w=2u l=0.13u
X1 s1 qb t VSS sg13_lv_nmos w=1u l=0.13u
X2 t qb_n s2 VSS sg13_lv_nmos w=2u l=0.13u
X3 VSS VBN t VSS sg13_lv_nmos w=2u l=1u
X4 s1 qb t VSS sg13_lv_nmos w=1u l=0.13u
X5 t VBN VSS VSS sg13_lv_nmos w=2u l=1u
Cw0 qb t 1e-16
.ends
