* fothar_mcml_dff_1, extracted by Magic
.subckt fothar_mcml_dff_1 D D_N CLK CLK_N Q Q_N VBN VBP VDD VSS
X0 VSS VBN tm VSS sg13_lv_nmos w=2u l=1u
X1 mt qc_n tm VSS sg13_lv_nmos w=1u l=0.13u
X2 qc_n qc_n VDD VDD sg13_lv_pmos w=2u l=0.2u
X3 m_n m mh VSS sg13_lv_nmos w=1.5u l=0.13u
X4 Q_N s to VSS sg13_lv_nmos w=1u l=0.13u
X5 VSS VBN tm VSS sg13_lv_nmos w=2u l=1u
X6 qd VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
X7 s_n m st VSS sg13_lv_nmos w=1.5u l=0.13u
X8 ts VBN VSS VSS sg13_lv_nmos w=2u l=1u
X9 m qd_n mt VSS sg13_lv_nmos w=1.5u l=0.13u
X10 sh qc_n ts VSS sg13_lv_nmos w=1u l=0.13u
X11 qc qc VDD VDD sg13_lv_pmos w=2u l=0.2u
X12 qc VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
X13 m VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
X14 VSS VBN to VSS sg13_lv_nmos w=2u l=1u
X15 s_n VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
X16 m_n m_n VDD VDD sg13_lv_pmos w=2u l=0.2u
X17 ts qc_n sh VSS sg13_lv_nmos w=1u l=0.13u
X18 to VBN VSS VSS sg13_lv_nmos w=2u l=1u
X19 s_n s sh VSS sg13_lv_nmos w=1.5u l=0.13u
X20 m_n VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
X21 VSS VBN ts VSS sg13_lv_nmos w=2u l=1u
X22 ts VBN VSS VSS sg13_lv_nmos w=2u l=1u
X23 to s Q_N VSS sg13_lv_nmos w=1u l=0.13u
X24 qc qc_n CLK VSS sg13_lv_nmos w=3u l=0.13u
X25 s s_n sh VSS sg13_lv_nmos w=1.5u l=0.13u
X26 tm VBN VSS VSS sg13_lv_nmos w=2u l=1u
X27 qd_n VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
X28 m m VDD VDD sg13_lv_pmos w=2u l=0.2u
X29 tm VBN VSS VSS sg13_lv_nmos w=2u l=1u
X30 VSS VBN to VSS sg13_lv_nmos w=2u l=1u
X31 qc VDD CLK VSS sg13_lv_nmos w=0.5u l=0.13u
X32 qd_n VDD D_N VSS sg13_lv_nmos w=0.5u l=0.13u
X33 VSS VBN ts VSS sg13_lv_nmos w=2u l=1u
X34 st qc ts VSS sg13_lv_nmos w=1u l=0.13u
X35 s_n s_n VDD VDD sg13_lv_pmos w=2u l=0.2u
X36 to VBN VSS VSS sg13_lv_nmos w=2u l=1u
X37 qc_n VDD CLK_N VSS sg13_lv_nmos w=0.5u l=0.13u
X38 Q s_n to VSS sg13_lv_nmos w=1u l=0.13u
X39 mh qc tm VSS sg13_lv_nmos w=1u l=0.13u
X40 tm qc mh VSS sg13_lv_nmos w=1u l=0.13u
X41 qd_n qd D_N VSS sg13_lv_nmos w=3u l=0.13u
X42 qd qd VDD VDD sg13_lv_pmos w=2u l=0.2u
X43 qc_n qc CLK_N VSS sg13_lv_nmos w=3u l=0.13u
X44 s VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
X45 to s_n Q VSS sg13_lv_nmos w=1u l=0.13u
X46 s m_n st VSS sg13_lv_nmos w=1.5u l=0.13u
X47 m m_n mh VSS sg13_lv_nmos w=1.5u l=0.13u
X48 qd VDD D VSS sg13_lv_nmos w=0.5u l=0.13u
X49 s s VDD VDD sg13_lv_pmos w=2u l=0.2u
X50 qd qd_n D VSS sg13_lv_nmos w=3u l=0.13u
X51 qd_n qd_n VDD VDD sg13_lv_pmos w=2u l=0.2u
X52 ts qc st VSS sg13_lv_nmos w=1u l=0.13u
X53 tm qc_n mt VSS sg13_lv_nmos w=1u l=0.13u
X54 qc_n VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
X55 m_n qd mt VSS sg13_lv_nmos w=1.5u l=0.13u
Cw0 qc qc_n 2.1e-15
Cw1 tm VSS 1.3e-15
Cw2 ts VSS 1.2e-15
.ends fothar_mcml_dff_1
