* study_pair_and2: the chosen AND2, with the loads and low-impedance pair of its receivers at A and B, eleven in a chain through B with {cload} fF on each wire, or the first one's input swept slowly (sweep=1)
.param cload=20 sweep=0
.param place=2 through_a=0 pair_w=3 pair_l=0.13 clamp_w=0.5
.include study_pair.inc
.include study_pair_and2.inc

* DRIVER
* An ideal differential source at the MCML levels drives a bare tree, whose
* drains feed the first AND2's B.
.if (sweep == 1)
vin IN 0 pwl(0 {vdd - 0.5} 100n {vdd - 0.5} 600n {vdd} 1100n {vdd - 0.5})
vin_n IN_N 0 pwl(0 {vdd} 100n {vdd} 600n {vdd - 0.5} 1100n {vdd})
.else
vin IN 0 pulse({vdd - 0.5} {vdd} 1n 50p 50p 4.95n 10n)
vin_n IN_N 0 pulse({vdd} {vdd - 0.5} 1n 50p 50p 4.95n 10n)
.endif
xdriver AH AL IN IN_N W0 W0_N VBN VDD 0 pair_tree
cw0 W0 0 {cload * 1f}
cw0_n W0_N 0 {cload * 1f}

* CHAIN
* Gate k's B wire is W(k-1). The eleventh gate only receives the tenth's output.
xtie1 TA1 TA1_N VBN 0 study_tie_receiving
x1 TA1 TA1_N W0 W0_N W1 W1_N VBN VBP VDD 0 study_and2_receiving
cw1 W1 0 {cload * 1f}
cw1_n W1_N 0 {cload * 1f}
xtie2 TA2 TA2_N VBN 0 study_tie_receiving
x2 TA2 TA2_N W1 W1_N W2 W2_N VBN VBP VDD 0 study_and2_receiving
cw2 W2 0 {cload * 1f}
cw2_n W2_N 0 {cload * 1f}
xtie3 TA3 TA3_N VBN 0 study_tie_receiving
x3 TA3 TA3_N W2 W2_N W3 W3_N VBN VBP VDD 0 study_and2_receiving
cw3 W3 0 {cload * 1f}
cw3_n W3_N 0 {cload * 1f}
xtie4 TA4 TA4_N VBN 0 study_tie_receiving
x4 TA4 TA4_N W3 W3_N W4 W4_N VBN VBP VDD 0 study_and2_receiving
cw4 W4 0 {cload * 1f}
cw4_n W4_N 0 {cload * 1f}
xtie5 TA5 TA5_N VBN 0 study_tie_receiving
x5 TA5 TA5_N W4 W4_N W5 W5_N VBN VBP VDD 0 study_and2_receiving
cw5 W5 0 {cload * 1f}
cw5_n W5_N 0 {cload * 1f}
xtie6 TA6 TA6_N VBN 0 study_tie_receiving
x6 TA6 TA6_N W5 W5_N W6 W6_N VBN VBP VDD 0 study_and2_receiving
cw6 W6 0 {cload * 1f}
cw6_n W6_N 0 {cload * 1f}
xtie7 TA7 TA7_N VBN 0 study_tie_receiving
x7 TA7 TA7_N W6 W6_N W7 W7_N VBN VBP VDD 0 study_and2_receiving
cw7 W7 0 {cload * 1f}
cw7_n W7_N 0 {cload * 1f}
xtie8 TA8 TA8_N VBN 0 study_tie_receiving
x8 TA8 TA8_N W7 W7_N W8 W8_N VBN VBP VDD 0 study_and2_receiving
cw8 W8 0 {cload * 1f}
cw8_n W8_N 0 {cload * 1f}
xtie9 TA9 TA9_N VBN 0 study_tie_receiving
x9 TA9 TA9_N W8 W8_N W9 W9_N VBN VBP VDD 0 study_and2_receiving
cw9 W9 0 {cload * 1f}
cw9_n W9_N 0 {cload * 1f}
xtie10 TA10 TA10_N VBN 0 study_tie_receiving
x10 TA10 TA10_N W9 W9_N W10 W10_N VBN VBP VDD 0 study_and2_receiving
cw10 W10 0 {cload * 1f}
cw10_n W10_N 0 {cload * 1f}
xtie11 TA11 TA11_N VBN 0 study_tie_receiving
x11 TA11 TA11_N W10 W10_N W11 W11_N VBN VBP VDD 0 study_and2_receiving
vend W11 VDD 0
vend_n W11_N VDD 0

.csparam sweep={sweep}

.control
if sweep = 1
  * HYSTERESIS
  * A step limit of 0.25 ns keeps ngspice from stalling on IREF at ss, -40 C.
  tran 0.5n 1100n 0 0.25n
  let input = v(in) - v(in_n)
  let output = v(x1.qb) - v(x1.qb_n)
  meas tran up_v find input when output=0 rise=1
  meas tran down_v find input when output=0 fall=1
  let hysteresis_mv = 1000 * (up_v - down_v)
  print hysteresis_mv
else
  * OFF-BRANCH CURRENT
  * At the operating point every B is 0, so the second gate's XLB is off.
  op
  let ratio_pct = 100 * @n.x2.xlb.nsg13_lv_nmos[ids] / @n.x2.xt.nsg13_lv_nmos[ids]
  print ratio_pct

  * TAIL BUDGET
  * The second gate's tail current runs from VDD through the third gate's B
  * receiver, the W2 wire and the second gate's XUD and XLBN. Each figure is
  * the device's drain-source voltage and that less its saturation voltage.
  let load_v = -@n.x3.xpb.nsg13_lv_pmos[vds]
  let pair_v = @n.x3.xxb.nsg13_lv_nmos[vds]
  let upper_v = @n.x2.xud.nsg13_lv_nmos[vds]
  let lower_v = @n.x2.xlbn.nsg13_lv_nmos[vds]
  let tail_v = @n.x2.xt.nsg13_lv_nmos[vds]
  let tail_margin_mv = 1000 * (tail_v - @n.x2.xt.nsg13_lv_nmos[vdss])
  print load_v pair_v upper_v lower_v tail_v tail_margin_mv

  * CHAIN
  save all @n.x5.xt.nsg13_lv_nmos[ids]
  tran 5p 31n
  foreach gate 2 3 4 5 6 7 8 9 10 11
    let diff$gate = v(x{$gate}.qb) - v(x{$gate}.qb_n)
  end
  let delay_sum = 0
  foreach gate 3 4 5 6 7 8 9 10
    let last = $gate - 1
    meas tran rise trig diff$&last val=0 rise=3 targ diff$gate val=0 rise=3
    meas tran fall trig diff$&last val=0 fall=2 targ diff$gate val=0 fall=2
    let delay_sum = delay_sum + rise + fall
  end
  let delay_ps = 1e12 * delay_sum / 16
  meas tran first_pp pp diff2 from=20.5n to=30.5n
  meas tran last_pp pp diff11 from=20.5n to=30.5n
  let swing_last_v = last_pp / 2
  let keep_pct = 100 * last_pp / first_pp
  meas tran tail_node_min_v min v(x5.t) from=20.5n to=30.5n
  meas tran tail_least min @n.x5.xt.nsg13_lv_nmos[ids] from=20.5n to=30.5n
  let tail_least_ua = 1e6 * tail_least
  print delay_ps swing_last_v keep_pct tail_node_min_v tail_least_ua
end
.endc
.end
