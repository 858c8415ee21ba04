* bias: two AND2 gates fed by the bias cell, one with its output high and one low, each tail measured at its own VSS and each output read by a receiver; IREF from a bandgap over rppd and ITAIL a constant 10 uA
vdd VDD 0 {vdd}
vbias VDD_BIAS 0 {vdd}
xbias IREF ITAIL VBN VBP VDD_BIAS 0 fothar_mcml_bias_1

* REFERENCE
.include reference.inc

* INPUTS
* A constant on a current-mode pair is one tail on the wire that carries
* the current: on A_N for a 1, on A for a 0.
.subckt tie Y VBN VSS
XT Y VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4
.ends
xtie_high_a HA_N VBN 0 tie
xtie_high_b HB_N VBN 0 tie
xtie_low_a LA_N VBN 0 tie
xtie_low_b LB VBN 0 tie

* GATES
vss_high SS_HIGH 0 0
vss_low SS_LOW 0 0
xhigh HA HA_N HB HB_N HY HY_N VBN VBP VDD SS_HIGH fothar_mcml_and2_1
xlow LA LA_N LB LB_N LY LY_N VBN VBP VDD SS_LOW fothar_mcml_and2_1

* RECEIVERS
* Each output pair feeds one receiver like the gates' own, on the gates'
* supply, and the swing is read at its load nodes.
.subckt receiver A A_N Q Q_N VBP VDD VSS
XP Q VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XPN Q_N VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XD Q Q VDD VDD sg13_lv_pmos w=2u l=0.2u
XDN Q_N Q_N VDD VDD sg13_lv_pmos w=2u l=0.2u
XX Q Q_N A VSS sg13_lv_nmos w=3u l=0.13u
XXN Q_N Q A_N VSS sg13_lv_nmos w=3u l=0.13u
XK Q VDD A VSS sg13_lv_nmos w=0.5u l=0.13u
XKN Q_N VDD A_N VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
xreceive_high HY HY_N HQ HQ_N VBP VDD 0 receiver
xreceive_low LY LY_N LQ LQ_N VBP VDD 0 receiver

.control
op
let iref_ua = i(vsense) * 1e6
let itail_ua = @itail[dc] * 1e6
let supply_ua = -i(vbias) * 1e6 - iref_ua - itail_ua

* OUTPUT HIGH
let tail_ua = i(vss_high) * 1e6
let swing_v = v(hq) - v(hq_n)
print iref_ua itail_ua supply_ua tail_ua swing_v

* OUTPUT LOW
let tail_ua = i(vss_low) * 1e6
let swing_v = v(lq_n) - v(lq)
print tail_ua swing_v
.endc
.end
