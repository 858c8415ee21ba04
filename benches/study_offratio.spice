* study_offratio: off-branch current of the AND2's lower pair fed by the bias cell, input swing {swing}
.param swing=0.5
vdd VDD 0 {vdd}
vbias VDD_BIAS 0 {vdd}
iref IREF 0 10u
xbias IREF ITAIL VBN VBP VDD_BIAS 0 fothar_mcml_bias_1

* B high, so XLBN is the off device of the lower pair
va A 0 {vdd}
van A_N 0 {vdd - swing}
vb B 0 {vdd}
vbb B_N 0 {vdd - swing}
xgate A A_N B B_N Y Y_N VBN VBP VDD 0 fothar_mcml_and2_1

.control
op
let off = @n.xgate.xlbn.nsg13_lv_nmos[ids]
let tail = @n.xgate.xt.nsg13_lv_nmos[ids]
let ratio_pct = 100 * off / tail
print ratio_pct
.endc
.end
