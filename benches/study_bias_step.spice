* study_bias_step: the bias cell's loops settling after power-up and after a 20 uA kick on a gate's tail
.param gates=1
vdd VDD 0 pwl(0 0 100n {vdd})
iref IREF 0 pwl(0 0 100n 10u)
xbias IREF ITAIL VBN VBP VDD 0 fothar_mcml_bias_1

va A 0 pwl(0 0 100n {vdd})
van A_N 0 pwl(0 0 100n {vdd - 0.5})
vb B 0 pwl(0 0 100n {vdd})
vbb B_N 0 pwl(0 0 100n {vdd - 0.5})
xgate A A_N B B_N Y Y_N VBN VBP VDD 0 fothar_mcml_and2_1
ikick xgate.T 0 pulse(0 20u 1.5u 100p 100p 1n 1)

* The other gates of a full column load the bias nets with their tail and load gates.
cvbn VBN 0 {(gates - 1) * 125f}
cvbp VBP VDD {(gates - 1) * 4f}

.tran 0.2n 3u
.control
run
meas tran vbn_ripple pp v(vbn) from=1u to=1.5u
meas tran vbp_ripple pp v(vbp) from=1u to=1.5u
meas tran vbn_after pp v(vbn) from=2.5u to=3u
meas tran vbp_after pp v(vbp) from=2.5u to=3u
let vbn_ripple_mv = vbn_ripple * 1000
let vbp_ripple_mv = vbp_ripple * 1000
let vbn_after_mv = vbn_after * 1000
let vbp_after_mv = vbp_after * 1000
print vbn_ripple_mv vbp_ripple_mv vbn_after_mv vbp_after_mv
.endc
.end
