.subckt fothar_mcml_dff_1 D D_N CLK CLK_N Q Q_N VBN VBP VDD VSS
* RECEIVER OF D
* D is 1 while the driving cell draws its tail current from D_N.
XPD QD VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XPDN QD_N VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XDD QD QD VDD VDD sg13_lv_pmos w=2u l=0.2u
XDDN QD_N QD_N VDD VDD sg13_lv_pmos w=2u l=0.2u
XXD QD QD_N D VSS sg13_lv_nmos w=3u l=0.13u
XXDN QD_N QD D_N VSS sg13_lv_nmos w=3u l=0.13u
* The clamps hold the idle wire near its load, so the pair cannot latch.
XKD QD VDD D VSS sg13_lv_nmos w=0.5u l=0.13u
XKDN QD_N VDD D_N VSS sg13_lv_nmos w=0.5u l=0.13u

* RECEIVER OF CLK
XPC QC VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XPCN QC_N VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XDC QC QC VDD VDD sg13_lv_pmos w=2u l=0.2u
XDCN QC_N QC_N VDD VDD sg13_lv_pmos w=2u l=0.2u
XXC QC QC_N CLK VSS sg13_lv_nmos w=3u l=0.13u
XXCN QC_N QC CLK_N VSS sg13_lv_nmos w=3u l=0.13u
XKC QC VDD CLK VSS sg13_lv_nmos w=0.5u l=0.13u
XKCN QC_N VDD CLK_N VSS sg13_lv_nmos w=0.5u l=0.13u

* MASTER
XPM M VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XPMN M_N VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XDM M M VDD VDD sg13_lv_pmos w=2u l=0.2u
XDMN M_N M_N VDD VDD sg13_lv_pmos w=2u l=0.2u
XMT M_N QD MT VSS sg13_lv_nmos w=1.5u l=0.13u
XMTN M QD_N MT VSS sg13_lv_nmos w=1.5u l=0.13u
XMH M_N M MH VSS sg13_lv_nmos w=1.5u l=0.13u
XMHN M M_N MH VSS sg13_lv_nmos w=1.5u l=0.13u
XMC MT QC_N TM VSS sg13_lv_nmos w=2u l=0.13u
XMCN MH QC TM VSS sg13_lv_nmos w=2u l=0.13u
XTM TM VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4

* SLAVE
XPS S VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XPSN S_N VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XDS S S VDD VDD sg13_lv_pmos w=2u l=0.2u
XDSN S_N S_N VDD VDD sg13_lv_pmos w=2u l=0.2u
XST S_N M ST VSS sg13_lv_nmos w=1.5u l=0.13u
XSTN S M_N ST VSS sg13_lv_nmos w=1.5u l=0.13u
XSH S_N S SH VSS sg13_lv_nmos w=1.5u l=0.13u
XSHN S S_N SH VSS sg13_lv_nmos w=1.5u l=0.13u
XSC ST QC TS VSS sg13_lv_nmos w=2u l=0.13u
XSCN SH QC_N TS VSS sg13_lv_nmos w=2u l=0.13u
XTS TS VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4

* OUTPUT PAIR
* The cell draws its output tail from Q_N while Q is 1.
XO Q_N S TO VSS sg13_lv_nmos w=2u l=0.13u
XON Q S_N TO VSS sg13_lv_nmos w=2u l=0.13u
XTO TO VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4
.ends
