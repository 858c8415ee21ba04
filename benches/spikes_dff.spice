* spikes_dff: peak-to-peak supply current of fothar_mcml_dff_1 as divide-by-two against sg13g2_dfrbpq_1 as divide-by-two, each on its own supply, 5 fF on every wire, both clocked by one square wave of the given period
.param period=2n step_ps=2

* SUPPLIES
* Each divider has its own source and the bias cell a third, so that a
* divider's source carries that divider's devices alone.
vdd_mcml VDD_MCML 0 {vdd}
vdd_kit VDD_KIT 0 {vdd}
vdd_bias VDD_BIAS 0 {vdd}
xbias IREF ITAIL VBN VBP VDD_BIAS 0 fothar_mcml_bias_1
.include reference.inc

* CLOCK
* The MCML clock is a bare tree steered at the MCML levels, whose tail is
* drawn through the flip-flop's CLK receiver from VDD_MCML, as a driving
* gate's tail would be. The kit clock is the ideal source itself.
.subckt driver_tree IN IN_N W W_N VBN VSS
XD W_N IN T VSS sg13_lv_nmos w=2u l=0.13u
XDN W IN_N T VSS sg13_lv_nmos w=2u l=0.13u
XT T VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4
.ends
vclk IN 0 pulse({vdd - 0.5} {vdd} 0.4n 50p 50p {period / 2 - 50p} {period})
vclk_n IN_N 0 pulse({vdd} {vdd - 0.5} 0.4n 50p 50p {period / 2 - 50p} {period})
vclk_kit CLK_KIT 0 pulse(0 {vdd} 0.4n 50p 50p {period / 2 - 50p} {period})
xdriver IN IN_N CLK CLK_N VBN 0 driver_tree

* MCML DIVIDER
xmcml D D_N CLK CLK_N Q Q_N VBN VBP VDD_MCML 0 fothar_mcml_dff_1
vwire_q Q D_N 0
vwire_q_n Q_N D 0
cq Q 0 5f
cq_n Q_N 0 5f

* KICK
* The operating point is balanced, so 50 uA is drawn from Q for 0.3 ns
* while the master is transparent, before the first clock edge.
ikick Q 0 pulse(0 50u 0 20p 20p 260p 1)

* KIT DIVIDER
* Q feeds D through sg13g2_inv_1 on the same supply, and RESET_B is tied
* inactive.
xkit KQ CLK_KIT KD VDD_KIT VDD_KIT 0 sg13g2_dfrbpq_1
xkit_inv KD KQ VDD_KIT 0 sg13g2_inv_1
ckq KQ 0 5f
ckd KD 0 5f

.csparam period={period}
.csparam vdd={vdd}
.csparam step={step_ps * 1e-12}

.control
* The step limit of step_ps resolves the kit cells' edges, whose current
* peaks last a few tens of ps. The window is two whole output periods
* after two of settling.
let stop = 0.4n + 8 * period
tran $&step $&stop 0 $&step
let from = 0.4n + 4 * period
let to = stop

* DIVISION
* Each divider must cross once per clock period in the window.
let window = 4
let mcml_out = v(xmcml.qd) - v(xmcml.qd_n)
let kit_out = v(kq) - vdd / 2
let n = length(time)
let late = time ge from
let above = mcml_out gt 0
let mcml_crossings = mean(abs(above[1, n - 1] - above[0, n - 2]) * late[1, n - 1]) * (n - 1)
let above = kit_out gt 0
let kit_crossings = mean(abs(above[1, n - 1] - above[0, n - 2]) * late[1, n - 1]) * (n - 1)
let mcml_divides = abs(mcml_crossings - window) lt 0.5
let kit_divides = abs(kit_crossings - window) lt 0.5
print mcml_divides kit_divides

* SUPPLY CURRENTS
meas tran mcml_pp pp i(vdd_mcml) from=$&from to=$&to
meas tran kit_pp pp i(vdd_kit) from=$&from to=$&to
meas tran mcml_avg avg i(vdd_mcml) from=$&from to=$&to
meas tran kit_avg avg i(vdd_kit) from=$&from to=$&to
let mcml_pp_ua = 1e6 * mcml_pp
let kit_pp_ua = 1e6 * kit_pp
let mcml_mean_ua = -1e6 * mcml_avg
let kit_mean_ua = -1e6 * kit_avg
print mcml_pp_ua kit_pp_ua mcml_mean_ua kit_mean_ua
let both = mcml_divides and kit_divides
if both
  let ratio = kit_pp / mcml_pp
  print ratio
else
  echo "spikes_dff: a divider does not divide, so no ratio"
end
.endc
.end
