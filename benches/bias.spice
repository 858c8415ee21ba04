* bias: two AND2 gates fed by the bias cell, one with its output high and one low, each tail measured at its own VSS and each output read by a receiver; IREF from a bandgap over rppd and ITAIL a constant 10 uA, at the operating point or at power-up (powerup=1 to 4)
.param powerup=0
xbias IREF ITAIL VBN VBP VDD_BIAS 0 fothar_mcml_bias_1

.if (powerup == 0)
vdd VDD 0 {vdd}
vbias VDD_BIAS 0 {vdd}
.include reference.inc
.else

* POWER-UP
* The supplies rise in 10 ns. Each reference of reference.inc's block is
* switched on when it arrives: IREF at 0.1 us and ITAIL 1 us later
* (powerup=1), the other way round (2), IREF alone (3) or ITAIL alone (4).
.param iref_at={powerup == 2 ? 1.1u : (powerup == 4 ? 1 : 0.1u)}
.param itail_at={powerup == 1 ? 1.1u : (powerup == 3 ? 1 : 0.1u)}
vdd VDD 0 pwl(0 0 10n {vdd})
vbias VDD_BIAS 0 pwl(0 0 10n {vdd})
viref_on IREF_ON 0 pwl(0 0 {iref_at} 0 {iref_at + 10n} 1)
vitail_on ITAIL_ON 0 pwl(0 0 {itail_at} 0 {itail_at + 10n} 1)
vbandgap BANDGAP 0 0.6
xreference BANDGAP SENSE 0 rppd w=0.5u l=116.5u
vsense SENSE 0 0
bref IREF 0 i=i(vsense) * v(IREF_ON)
bitail ITAIL 0 i=10u * v(ITAIL_ON)
.endif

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

.csparam powerup={powerup}

.control
if powerup > 0
  * POWER-UP
  * Settled levels at 2.9 us, and how far VBN and VBP move in the last
  * microsecond and beyond their settled level after 1.2 us.
  tran 1n 3u 0 1n
  meas tran vbn_v find v(vbn) at=2.9u
  meas tran vbp_v find v(vbp) at=2.9u
  meas tran tail_high find i(vss_high) at=2.9u
  meas tran tail_low find i(vss_low) at=2.9u
  let swing_high = v(hq) - v(hq_n)
  let swing_low = v(lq_n) - v(lq)
  meas tran swing_high_v find swing_high at=2.9u
  meas tran swing_low_v find swing_low at=2.9u
  meas tran vbn_pp pp v(vbn) from=1.9u to=2.9u
  meas tran vbp_pp pp v(vbp) from=1.9u to=2.9u
  meas tran vbp_high max v(vbp) from=1.2u to=2.9u
  meas tran vbp_low min v(vbp) from=1.2u to=2.9u
  let tail_high_ua = tail_high * 1e6
  let tail_low_ua = tail_low * 1e6
  let vbn_ripple_mv = vbn_pp * 1000
  let vbp_ripple_mv = vbp_pp * 1000
  let vbp_above_mv = (vbp_high - vbp_v) * 1000
  let vbp_below_mv = (vbp_v - vbp_low) * 1000
  print vbn_v vbp_v tail_high_ua tail_low_ua swing_high_v swing_low_v vbn_ripple_mv vbp_ripple_mv vbp_above_mv vbp_below_mv
else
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
end
.endc
.end
