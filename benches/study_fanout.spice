* study_fanout: VBN and VBP at the far end of a row of {gates} AND2 gates, after a kick and while all switch at 500 MHz
.param gates=1 cycles=8
vdd VDD 0 {vdd}
xbias IREF ITAIL VBN VBP VDD 0 fothar_mcml_bias_1

* REFERENCE
.include reference.inc

* NEIGHBOURS
* Each gate's B tree, A tie and output receiver stand for its neighbours'
* tails and receivers, which the AND2 instances already put on the row. They
* take ideal copies of the near-end VBN and VBP, so the row carries each once.
evbn VBN_IDEAL 0 VBN 0 1
evbp VBP_IDEAL 0 VBP 0 1

* B tree
.subckt driver_tree IN IN_N W W_N VBN VSS
XD W_N IN T VSS sg13_lv_nmos w=2u l=0.13u
XDN W IN_N T VSS sg13_lv_nmos w=2u l=0.13u
XT T VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4
.ends

* A tie
.subckt tie Y VBN VSS
XT Y VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4
.ends

* Output receiver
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

* STIMULUS
* Quiet until the kick at 20 ns, then 100 ns to settle, then switching from
* 120 ns for {cycles} clock periods. B is 1 while IN is high, and A is held
* at 1 by a tail on A_N.
vin IN 0 pulse({vdd} {vdd - 0.5} 120n 50p 50p 950p 2n)
vin_n IN_N 0 pulse({vdd - 0.5} {vdd} 120n 50p 50p 950p 2n)

* BIAS WIRING
* Metal2 at its least width of 0.2 um, from the kit's technology LEF, layer Metal2: 0.103 Ohm/sq, 18.1 aF/um2 and 44.7 aF/um per edge
.param metal2_ohm_per_um={0.103 / 0.2} metal2_af_per_um={0.2 * 18.1 + 2 * 44.7}
.param segment_um={gates * 26.40 / 8}
.subckt wire NEAR_N NEAR_P FAR_N FAR_P
rvbn NEAR_N FAR_N {metal2_ohm_per_um * segment_um}
cvbn FAR_N 0 {metal2_af_per_um * segment_um * 1e-18}
rvbp NEAR_P FAR_P {metal2_ohm_per_um * segment_um}
cvbp FAR_P 0 {metal2_af_per_um * segment_um * 1e-18}
.ends

* ROW
* The row is eight lumped segments of wire, each closing on its share of the
* gates, and VDD and VSS are ideal.
xwire1 VBN VBP VBN1 VBP1 wire
xwire2 VBN1 VBP1 VBN2 VBP2 wire
xwire3 VBN2 VBP2 VBN3 VBP3 wire
xwire4 VBN3 VBP3 VBN4 VBP4 wire
xwire5 VBN4 VBP4 VBN5 VBP5 wire
xwire6 VBN5 VBP5 VBN6 VBP6 wire
xwire7 VBN6 VBP6 VBN7 VBP7 wire
xwire8 VBN7 VBP7 VBN_FAR VBP_FAR wire

* Each lumped group is one AND2 whose VBN and VBP pin currents are copied
* share - 1 times more. We put no m on an AND2 instance: in signoff's ngspice
* set-up it replaces the m=4 of the tail device inside, and the tail current
* falls to a quarter.
.param share={(gates - 1) / 8}
.subckt lumped_gates VBN VBP IN IN_N VBN_IDEAL VBP_IDEAL VDD
vpin_n VBN GATE_N 0
vpin_p VBP GATE_P 0
fcopy_n VBN 0 vpin_n {share - 1}
fcopy_p VBP 0 vpin_p {share - 1}
xtie A_N VBN_IDEAL 0 tie
xdriver IN IN_N B B_N VBN_IDEAL 0 driver_tree
xgate A A_N B B_N Y Y_N GATE_N GATE_P VDD 0 fothar_mcml_and2_1
xreceiver Y Y_N Q Q_N VBP_IDEAL VDD 0 receiver
cy Y 0 10f
cy_n Y_N 0 10f
.ends

.if (gates > 1)
xgates1 VBN1 VBP1 IN IN_N VBN_IDEAL VBP_IDEAL VDD lumped_gates
xgates2 VBN2 VBP2 IN IN_N VBN_IDEAL VBP_IDEAL VDD lumped_gates
xgates3 VBN3 VBP3 IN IN_N VBN_IDEAL VBP_IDEAL VDD lumped_gates
xgates4 VBN4 VBP4 IN IN_N VBN_IDEAL VBP_IDEAL VDD lumped_gates
xgates5 VBN5 VBP5 IN IN_N VBN_IDEAL VBP_IDEAL VDD lumped_gates
xgates6 VBN6 VBP6 IN IN_N VBN_IDEAL VBP_IDEAL VDD lumped_gates
xgates7 VBN7 VBP7 IN IN_N VBN_IDEAL VBP_IDEAL VDD lumped_gates
xgates8 VBN_FAR VBP_FAR IN IN_N VBN_IDEAL VBP_IDEAL VDD lumped_gates
.endif

* FAR GATE
xtie_far FAR_A_N VBN_IDEAL 0 tie
xdriver_far IN IN_N FAR_B FAR_B_N VBN_IDEAL 0 driver_tree
xfar FAR_A FAR_A_N FAR_B FAR_B_N Y Y_N VBN_FAR VBP_FAR VDD FAR_VSS fothar_mcml_and2_1
vtail FAR_VSS 0 0
xreceiver_far Y Y_N Q Q_N VBP_IDEAL VDD 0 receiver
cy Y 0 10f
cy_n Y_N 0 10f
ikick xfar.T 0 pulse(0 20u 20n 100p 100p 1n 1)

.csparam window_end={120n + cycles * 2n}
.tran 10p {120n + cycles * 2n} 0 10p

.control
save all @n.xfar.xt.nsg13_lv_nmos[ids]
run
let lead_ua = i(vtail) * 1e6
let channel_ua = @n.xfar.xt.nsg13_lv_nmos[ids] * 1e6
let vbn_mv = v(vbn_far) * 1000
let vbp_mv = v(vbp_far) * 1000

* AT REST
meas tran tail_rest_ua avg lead_ua from=10n to=20n
meas tran vbn_rest avg vbn_mv from=10n to=20n
meas tran vbp_rest avg vbp_mv from=10n to=20n

* KICK
* The kick's two edges give a dip and a rebound even on a plain RC net, so
* ringing is read as the dip that follows the rebound, over the rebound.
let vbn_change = vbn_mv - vbn_rest
let vbn_size = abs(vbn_change)
meas tran vbn_kick_at max_at vbn_size from=20n to=40n
meas tran vbn_kick_mv find vbn_change at=$&vbn_kick_at
meas tran vbn_rebound_at max_at vbn_change from=21.2n to=40n
meas tran vbn_rebound find vbn_change at=$&vbn_rebound_at
meas tran vbn_second min vbn_change from=$&vbn_rebound_at to=120n
let vbn_ring_pct = 100 * (vbn_rebound gt 0) * (vbn_second lt 0) * abs(vbn_second / vbn_rebound)
meas tran vbn_after_mv max vbn_size from=70n to=120n

let vbp_change = vbp_mv - vbp_rest
let vbp_size = abs(vbp_change)
meas tran vbp_kick_at max_at vbp_size from=20n to=40n
meas tran vbp_kick_mv find vbp_change at=$&vbp_kick_at
meas tran vbp_rebound_at max_at vbp_change from=21.2n to=40n
meas tran vbp_rebound find vbp_change at=$&vbp_rebound_at
meas tran vbp_second min vbp_change from=$&vbp_rebound_at to=120n
let vbp_ring_pct = 100 * (vbp_rebound gt 0) * (vbp_second lt 0) * abs(vbp_second / vbp_rebound)
meas tran vbp_after_mv max vbp_size from=70n to=120n

* SWITCHING
* The VSS lead also carries the junction currents of each edge, so the tail's
* least and greatest are read on the channel current of its device. Each
* figure is taken over the last 16 ns of switching.
let window_start = window_end - 16n
meas tran tail_min_ua min channel_ua from=$&window_start to=$&window_end
meas tran tail_max_ua max channel_ua from=$&window_start to=$&window_end
meas tran tail_mean_ua avg lead_ua from=$&window_start to=$&window_end
meas tran lead_min_ua min lead_ua from=$&window_start to=$&window_end
meas tran lead_max_ua max lead_ua from=$&window_start to=$&window_end
meas tran vbn_ripple_mv pp vbn_mv from=$&window_start to=$&window_end
meas tran vbp_ripple_mv pp vbp_mv from=$&window_start to=$&window_end
meas tran vbn_shift_mv avg vbn_change from=$&window_start to=$&window_end
print vbn_ring_pct vbp_ring_pct
.endc
.end
