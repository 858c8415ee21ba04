* cascade_xor2: eleven XOR2 gates in a chain through B with A held at 1, {cload} fF on each wire, one bias cell; the eleventh only receives the tenth's output, or the first one's input swept slowly (sweep=1)
.param cload=20 extra_true=0 extra_complement=0 sweep=0
vdd VDD 0 {vdd}
xbias IREF ITAIL VBN VBP VDD 0 fothar_mcml_bias_1

* REFERENCE
.include reference.inc

* DRIVER
* An ideal differential source at the MCML levels drives a bare tree, whose
* drains feed the first XOR2's B.
.subckt driver_tree IN IN_N W W_N VBN VSS
XD W_N IN T VSS sg13_lv_nmos w=2u l=0.13u
XDN W IN_N T VSS sg13_lv_nmos w=2u l=0.13u
XT T VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4
.ends

* CONSTANT ONE
* A constant 1 on a current-mode pair is one tail that draws from the
* complement wire.
.subckt tie_high Y Y_N VBN VSS
XT Y_N VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4
.ends

* STIMULUS
* Loads above 20 fF lengthen the period, so that each stage settles and
* the eleventh still shows its second rising edge inside the run.
.param period={10n + max(0, cload - 20) * 0.3n}
.if (sweep == 1)
vin IN 0 pwl(0 {vdd - 0.5} 100n {vdd - 0.5} 600n {vdd} 1100n {vdd - 0.5})
vin_n IN_N 0 pwl(0 {vdd} 100n {vdd} 600n {vdd - 0.5} 1100n {vdd})
.else
vin IN 0 pulse({vdd - 0.5} {vdd} 1n 50p 50p {period / 2 - 50p} {period})
vin_n IN_N 0 pulse({vdd} {vdd - 0.5} 1n 50p 50p {period / 2 - 50p} {period})
.endif
xdriver IN IN_N W0 W0_N VBN 0 driver_tree
cw0 W0 0 {cload * 1f}
cw0_n W0_N 0 {cload * 1f}

* CHAIN
* Gate k's B wire is W(k-1). With A at 1 an XOR2 inverts B, so each gate's
* Y drives the next B_N and its Y_N the next B, and the chain does not
* invert. The sixth gate's output wire carries
* extra_true and extra_complement fF more, for the skew case.
xtie1 TA1 TA1_N VBN 0 tie_high
x1 TA1 TA1_N W0 W0_N W1_N W1 VBN VBP VDD 0 fothar_mcml_xor2_1
cw1 W1 0 {(cload) * 1f}
cw1_n W1_N 0 {(cload) * 1f}
xtie2 TA2 TA2_N VBN 0 tie_high
x2 TA2 TA2_N W1 W1_N W2_N W2 VBN VBP VDD 0 fothar_mcml_xor2_1
cw2 W2 0 {(cload) * 1f}
cw2_n W2_N 0 {(cload) * 1f}
xtie3 TA3 TA3_N VBN 0 tie_high
x3 TA3 TA3_N W2 W2_N W3_N W3 VBN VBP VDD 0 fothar_mcml_xor2_1
cw3 W3 0 {(cload) * 1f}
cw3_n W3_N 0 {(cload) * 1f}
xtie4 TA4 TA4_N VBN 0 tie_high
x4 TA4 TA4_N W3 W3_N W4_N W4 VBN VBP VDD 0 fothar_mcml_xor2_1
cw4 W4 0 {(cload) * 1f}
cw4_n W4_N 0 {(cload) * 1f}
xtie5 TA5 TA5_N VBN 0 tie_high
x5 TA5 TA5_N W4 W4_N W5_N W5 VBN VBP VDD 0 fothar_mcml_xor2_1
cw5 W5 0 {(cload) * 1f}
cw5_n W5_N 0 {(cload) * 1f}
xtie6 TA6 TA6_N VBN 0 tie_high
x6 TA6 TA6_N W5 W5_N W6_N W6 VBN VBP VDD 0 fothar_mcml_xor2_1
cw6 W6 0 {(cload + extra_true) * 1f}
cw6_n W6_N 0 {(cload + extra_complement) * 1f}
xtie7 TA7 TA7_N VBN 0 tie_high
x7 TA7 TA7_N W6 W6_N W7_N W7 VBN VBP VDD 0 fothar_mcml_xor2_1
cw7 W7 0 {(cload) * 1f}
cw7_n W7_N 0 {(cload) * 1f}
xtie8 TA8 TA8_N VBN 0 tie_high
x8 TA8 TA8_N W7 W7_N W8_N W8 VBN VBP VDD 0 fothar_mcml_xor2_1
cw8 W8 0 {(cload) * 1f}
cw8_n W8_N 0 {(cload) * 1f}
xtie9 TA9 TA9_N VBN 0 tie_high
x9 TA9 TA9_N W8 W8_N W9_N W9 VBN VBP VDD 0 fothar_mcml_xor2_1
cw9 W9 0 {(cload) * 1f}
cw9_n W9_N 0 {(cload) * 1f}
xtie10 TA10 TA10_N VBN 0 tie_high
x10 TA10 TA10_N W9 W9_N W10_N W10 VBN VBP VDD 0 fothar_mcml_xor2_1
cw10 W10 0 {(cload) * 1f}
cw10_n W10_N 0 {(cload) * 1f}
xtie11 TA11 TA11_N VBN 0 tie_high
x11 TA11 TA11_N W10 W10_N W11_N W11 VBN VBP VDD 0 fothar_mcml_xor2_1
* The eleventh gate's tail draws from VDD through both of its output pins.
vend W11 VDD 0
vend_n W11_N VDD 0

.csparam sweep={sweep}
.csparam period={period}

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
  * CHAIN
  * Each stage runs from one gate's B receiver to the next one's, so stage k
  * is gate k's tree, its wire and gate k + 1's receiver.
  * Steps of 40 ps read each delay about 0.3% longer than steps of 5 ps.
  let stop = 2 * period + 1n
  tran 40p $&stop
  foreach gate 1 2 3 4 5 6 7 8 9 10 11
    let diff$gate = v(x{$gate}.qb) - v(x{$gate}.qb_n)
  end
  let delay_sum = 0
  foreach gate 3 4 5 6 7 8 9 10
    let last = $gate - 1
    meas tran rise trig diff$&last val=0 rise=2 targ diff$gate val=0 rise=2
    meas tran fall trig diff$&last val=0 fall=2 targ diff$gate val=0 fall=2
    let delay_sum = delay_sum + rise + fall
  end
  let delay_ps = 1e12 * delay_sum / 16
  * SKEW STAGE
  meas tran skew_rise trig diff6 val=0 rise=2 targ diff7 val=0 rise=2
  meas tran skew_fall trig diff6 val=0 fall=2 targ diff7 val=0 fall=2
  let skew_rise_ps = 1e12 * skew_rise
  let skew_fall_ps = 1e12 * skew_fall
  let from = period + 0.5n
  let to = 2 * period + 0.5n
  meas tran first_pp pp diff2 from=$&from to=$&to
  meas tran last_pp pp diff11 from=$&from to=$&to
  let swing_last_v = last_pp / 2
  let keep_pct = 100 * last_pp / first_pp
  print delay_ps skew_rise_ps skew_fall_ps swing_last_v keep_pct
end
.endc
.end
