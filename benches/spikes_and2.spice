* spikes_and2: peak-to-peak supply current of eleven extracted MCML AND2 in a chain against eleven sg13g2_nand2_1, {cload} fF on every wire, both chains driven by one square wave of the given period
.param cload=20 period=10n step_ps=4

* STIMULUS
vin IN 0 pulse({vdd - 0.5} {vdd} 1n 50p 50p {period / 2 - 50p} {period})
vin_n IN_N 0 pulse({vdd} {vdd - 0.5} 1n 50p 50p {period / 2 - 50p} {period})
vin_kit K0 0 pulse(0 {vdd} 1n 50p 50p {period / 2 - 50p} {period})

.include and2_chains.inc

.csparam period={period}
.csparam step={step_ps * 1e-12}

.control
* The step limit of step_ps resolves the kit gates' edges, whose current peaks
* last a few tens of ps.
let stop = 3 * period + 1n
tran $&step $&stop 0 $&step

* ONE PERIOD AFTER SETTLING
* Both chains repeat each period after the second, so one period gives the
* peaks of four.
let from = 2 * period + 0.5n
let to = 3 * period + 0.5n
meas tran mcml_pp pp i(vdd_mcml) from=$&from to=$&to
meas tran kit_pp pp i(vdd_kit) from=$&from to=$&to
meas tran mcml_avg avg i(vdd_mcml) from=$&from to=$&to
meas tran kit_avg avg i(vdd_kit) from=$&from to=$&to
let ratio = kit_pp / mcml_pp
let mcml_pp_ua = 1e6 * mcml_pp
let kit_pp_ua = 1e6 * kit_pp
let mcml_mean_ua = -1e6 * mcml_avg
let kit_mean_ua = -1e6 * kit_avg
print ratio mcml_pp_ua kit_pp_ua mcml_mean_ua kit_mean_ua
.endc
.end
