* cascade_and2: ten AND2 gates in a chain through B, {cload} fF on each output, one bias cell
.param cload=20
vdd VDD 0 {vdd}
xbias IREF VBN VBP VDD 0 fothar_mcml_bias_1

* REFERENCE
.include reference.inc

* STIMULUS
vhigh AH 0 {vdd}
vlow AL 0 {vdd - 0.5}
vin Y0 0 pulse({vdd - 0.5} {vdd} 1n 50p 50p 4.95n 10n)
vin_n Y0_N 0 pulse({vdd} {vdd - 0.5} 1n 50p 50p 4.95n 10n)

* CHAIN
x1 AH AL Y0 Y0_N Y1 Y1_N VBN VBP VDD 0 fothar_mcml_and2_1
c1 Y1 0 {cload * 1f}
c1_n Y1_N 0 {cload * 1f}
x2 AH AL Y1 Y1_N Y2 Y2_N VBN VBP VDD 0 fothar_mcml_and2_1
c2 Y2 0 {cload * 1f}
c2_n Y2_N 0 {cload * 1f}
x3 AH AL Y2 Y2_N Y3 Y3_N VBN VBP VDD 0 fothar_mcml_and2_1
c3 Y3 0 {cload * 1f}
c3_n Y3_N 0 {cload * 1f}
x4 AH AL Y3 Y3_N Y4 Y4_N VBN VBP VDD 0 fothar_mcml_and2_1
c4 Y4 0 {cload * 1f}
c4_n Y4_N 0 {cload * 1f}
x5 AH AL Y4 Y4_N Y5 Y5_N VBN VBP VDD 0 fothar_mcml_and2_1
c5 Y5 0 {cload * 1f}
c5_n Y5_N 0 {cload * 1f}
x6 AH AL Y5 Y5_N Y6 Y6_N VBN VBP VDD 0 fothar_mcml_and2_1
c6 Y6 0 {cload * 1f}
c6_n Y6_N 0 {cload * 1f}
x7 AH AL Y6 Y6_N Y7 Y7_N VBN VBP VDD 0 fothar_mcml_and2_1
c7 Y7 0 {cload * 1f}
c7_n Y7_N 0 {cload * 1f}
x8 AH AL Y7 Y7_N Y8 Y8_N VBN VBP VDD 0 fothar_mcml_and2_1
c8 Y8 0 {cload * 1f}
c8_n Y8_N 0 {cload * 1f}
x9 AH AL Y8 Y8_N Y9 Y9_N VBN VBP VDD 0 fothar_mcml_and2_1
c9 Y9 0 {cload * 1f}
c9_n Y9_N 0 {cload * 1f}
x10 AH AL Y9 Y9_N Y10 Y10_N VBN VBP VDD 0 fothar_mcml_and2_1
c10 Y10 0 {cload * 1f}
c10_n Y10_N 0 {cload * 1f}

.tran 2p 31n

.control
run
let diff0 = v(y0) - v(y0_n)
let diff1 = v(y1) - v(y1_n)
let diff2 = v(y2) - v(y2_n)
let diff3 = v(y3) - v(y3_n)
let diff4 = v(y4) - v(y4_n)
let diff5 = v(y5) - v(y5_n)
let diff6 = v(y6) - v(y6_n)
let diff7 = v(y7) - v(y7_n)
let diff8 = v(y8) - v(y8_n)
let diff9 = v(y9) - v(y9_n)
let diff10 = v(y10) - v(y10_n)
meas tran rise2 trig diff1 val=0 rise=3 targ diff2 val=0 rise=3
meas tran fall2 trig diff1 val=0 fall=2 targ diff2 val=0 fall=2
meas tran rise3 trig diff2 val=0 rise=3 targ diff3 val=0 rise=3
meas tran fall3 trig diff2 val=0 fall=2 targ diff3 val=0 fall=2
meas tran rise4 trig diff3 val=0 rise=3 targ diff4 val=0 rise=3
meas tran fall4 trig diff3 val=0 fall=2 targ diff4 val=0 fall=2
meas tran rise5 trig diff4 val=0 rise=3 targ diff5 val=0 rise=3
meas tran fall5 trig diff4 val=0 fall=2 targ diff5 val=0 fall=2
meas tran rise6 trig diff5 val=0 rise=3 targ diff6 val=0 rise=3
meas tran fall6 trig diff5 val=0 fall=2 targ diff6 val=0 fall=2
meas tran rise7 trig diff6 val=0 rise=3 targ diff7 val=0 rise=3
meas tran fall7 trig diff6 val=0 fall=2 targ diff7 val=0 fall=2
meas tran rise8 trig diff7 val=0 rise=3 targ diff8 val=0 rise=3
meas tran fall8 trig diff7 val=0 fall=2 targ diff8 val=0 fall=2
meas tran rise9 trig diff8 val=0 rise=3 targ diff9 val=0 rise=3
meas tran fall9 trig diff8 val=0 fall=2 targ diff9 val=0 fall=2
let delay_ps = 1e12 * (rise2 + fall2 + rise3 + fall3 + rise4 + fall4 + rise5 + fall5 + rise6 + fall6 + rise7 + fall7 + rise8 + fall8 + rise9 + fall9) / 16
meas tran first_pp pp diff1 from=20.5n to=30.5n
meas tran last_pp pp diff10 from=20.5n to=30.5n
let swing_last_v = last_pp / 2
let keep_pct = 100 * last_pp / first_pp
print delay_ps swing_last_v keep_pct
.endc
.end
