* bias: one AND2 fed by the bias cell, each on its own supply, IREF from a bandgap over rppd

vdd VDD 0 {vdd}
vbias VDD_BIAS 0 {vdd}
xbias IREF VBN VBP VDD_BIAS 0 fothar_mcml_bias_1

* REFERENCE
.include reference.inc

va A 0 {vdd}
van A_N 0 {vdd - 0.5}
vb B 0 {vdd}
vbb B_N 0 {vdd - 0.5}
xgate A A_N B B_N Y Y_N VBN VBP VDD 0 fothar_mcml_and2_1

.control
* OUTPUT HIGH
op
let iref_ua = i(vsense) * 1e6
let tail_ua = -i(vdd) * 1e6
let supply_ua = -i(vbias) * 1e6 - iref_ua
let swing_v = v(y) - v(y_n)
let low = v(b_n)
let high = v(b)
print iref_ua tail_ua supply_ua swing_v

* OUTPUT LOW
alter vb dc = $&low
alter vbb dc = $&high
op
let tail_ua = -i(vdd) * 1e6
let swing_v = v(y_n) - v(y)
print tail_ua swing_v
.endc
.end
