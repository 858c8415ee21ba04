* study_fanout: VBN and VBP at the far end of a row of {gates} AND2 gates, after a kick and while all switch at 500 MHz
.param gates=1 cycles=8
vdd VDD 0 {vdd}
xbias IREF ITAIL VBN VBP VDD 0 fothar_mcml_bias_1

* REFERENCE
.include reference.inc

* STIMULUS
* Quiet until the kick at 20 ns, then 100 ns to settle, then switching from
* 120 ns for {cycles} clock periods.
vhigh AH 0 {vdd}
vlow AL 0 {vdd - 0.5}
vin B 0 pulse({vdd} {vdd - 0.5} 120n 50p 50p 950p 2n)
vin_n B_N 0 pulse({vdd - 0.5} {vdd} 120n 50p 50p 950p 2n)

* BIAS WIRING
* Metal2 at its least width of 0.2 um, from the kit's technology LEF, layer Metal2: 0.103 Ohm/sq, 18.1 aF/um2 and 44.7 aF/um per edge
.param metal2_ohm_per_um={0.103 / 0.2} metal2_af_per_um={0.2 * 18.1 + 2 * 44.7}
.param segment_um={gates * 13.44 / 8}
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
.subckt lumped_gates VBN VBP A A_N B B_N VDD
vpin_n VBN GATE_N 0
vpin_p VBP GATE_P 0
fcopy_n VBN 0 vpin_n {share - 1}
fcopy_p VBP 0 vpin_p {share - 1}
xgate A A_N B B_N Y Y_N GATE_N GATE_P VDD 0 fothar_mcml_and2_1
cy Y 0 10f
cy_n Y_N 0 10f
.ends

.if (gates > 1)
xgates1 VBN1 VBP1 AH AL B B_N VDD lumped_gates
xgates2 VBN2 VBP2 AH AL B B_N VDD lumped_gates
xgates3 VBN3 VBP3 AH AL B B_N VDD lumped_gates
xgates4 VBN4 VBP4 AH AL B B_N VDD lumped_gates
xgates5 VBN5 VBP5 AH AL B B_N VDD lumped_gates
xgates6 VBN6 VBP6 AH AL B B_N VDD lumped_gates
xgates7 VBN7 VBP7 AH AL B B_N VDD lumped_gates
xgates8 VBN_FAR VBP_FAR AH AL B B_N VDD lumped_gates
.endif

* FAR GATE
xfar AH AL B B_N Y Y_N VBN_FAR VBP_FAR VDD FAR_VSS fothar_mcml_and2_1
vtail FAR_VSS 0 0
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
