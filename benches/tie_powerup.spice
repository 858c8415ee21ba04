* tie_powerup: fothar_tie_1 with its supply ramped from 0 V in rise and held for hold; HI and LO carry a few gates' load
.param rise=10n
.param hold=100u
.csparam rise={rise}
.csparam hold={hold}

vdd VDD 0 pwl(0 0 {rise} {vdd})
xtie HI LO VDD 0 fothar_tie_1
chi HI 0 5f
clo LO 0 5f

.control
* Currents of a few pA are resolved only with a finer absolute tolerance
* than the default 1 pA, and the supply current is averaged over the last
* tenth of the run, because each long step leaves a residue of charge.
option abstol=1e-15 method=gear
let stop = rise + hold
let step = rise / 20
let longest = stop / 500
tran $&step $&stop 0 $&longest

* LEVELS
* How far each output lags its rail when the ramp ends, 100 ns later and
* when the run ends, and the internal nodes at the end.
let late = rise + 100n
meas tran hi_ramp find v(hi) at=$&rise
meas tran lo_ramp find v(lo) at=$&rise
meas tran hi_late find v(hi) at=$&late
meas tran lo_late find v(lo) at=$&late
meas tran hi_end find v(hi) at=$&stop
meas tran lo_end find v(lo) at=$&stop
meas tran nl_end find v(xtie.nl) at=$&stop
meas tran nh_end find v(xtie.nh) at=$&stop
let settled = stop - hold / 10
meas tran supply_end avg i(vdd) from=$&settled to=$&stop
let vdd_v = v(vdd)[length(v(vdd)) - 1]
let hi_ramp_mv = (vdd_v - hi_ramp) * 1000
let lo_ramp_mv = lo_ramp * 1000
let hi_late_mv = (vdd_v - hi_late) * 1000
let lo_late_mv = lo_late * 1000
let hi_end_mv = (vdd_v - hi_end) * 1000
let lo_end_mv = lo_end * 1000
let nl_mv = nl_end * 1000
let nh_mv = (vdd_v - nh_end) * 1000
let supply_pw = -vdd_v * supply_end * 1e12
print hi_ramp_mv lo_ramp_mv hi_late_mv lo_late_mv hi_end_mv lo_end_mv nl_mv nh_mv supply_pw
.endc
.end
