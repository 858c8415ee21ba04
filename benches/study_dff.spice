* study_dff: a flip-flop of the study as divide-by-two, as divider_dff, with three tails (tails=3, the latches' tails of latch_m fingers and loads scaled by load_scale) or two (tails=2, the slave held on its own output wires), and the off clock device of each latch at the end of each phase of a 20 ns clock
.param period=2n kick=1
.param tails=3 latch_m=4 load_scale=1 pair_w=2 clock_w=2 clock_l=0.13
.include study_dff.inc
vdd VDD 0 {vdd}
xbias IREF ITAIL VBN VBP VDD 0 fothar_mcml_bias_1

* REFERENCE
.include reference.inc

* CLOCK
* An ideal differential source at the MCML levels drives a bare tree, whose
* drains feed CLK and CLK_N. Its edges shorten with the period.
.subckt driver_tree IN IN_N W W_N VBN VSS
XD W_N IN T VSS sg13_lv_nmos w=2u l=0.13u
XDN W IN_N T VSS sg13_lv_nmos w=2u l=0.13u
XT T VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4
.ends
.param edge={min(50p, period / 10)}
vclk IN 0 pulse({vdd - 0.5} {vdd} 0.4n {edge} {edge} {period / 2 - edge} {period})
vclk_n IN_N 0 pulse({vdd} {vdd - 0.5} 0.4n {edge} {edge} {period / 2 - edge} {period})
xdriver IN IN_N CLK CLK_N VBN 0 driver_tree

* DIVIDER
.if (tails == 2)
xdut D D_N CLK CLK_N Q Q_N VBN VBP VDD 0 study_dff_two
.else
xdut D D_N CLK CLK_N Q Q_N VBN VBP VDD 0 study_dff_three
.endif
vwire_q Q D_N 0
vwire_q_n Q_N D 0
cq Q 0 5f
cq_n Q_N 0 5f

* KICK
* The operating point is balanced, so 50 uA is drawn from Q for 0.3 ns
* while the master is transparent, before the first clock edge.
ikick Q 0 pulse(0 {kick * 50u} 0 20p 20p 260p 1)

.csparam tails={tails}

.control
* A clock works when, over the last 8 of its 24 periods, the output crosses
* zero once per period and keeps half the 500 MHz swing. Figures that
* outlive a run are kept in variables, because each run opens a new plot.
set runs = 24
set window = 8

* 500 MHZ
tran 20p 48.4n 0 20p
let from = 48.4n - $window * 2n
let out = v(xdut.qd) - v(xdut.qd_n)
meas tran swing_pp pp out from=$&from to=48.4n
let n = length(out)
let above = out gt 0
let late = time ge from
let crossings = mean(abs(above[1, n - 1] - above[0, n - 2]) * late[1, n - 1]) * (n - 1)
let swing_v = swing_pp / 2
let master_out = v(xdut.m) - v(xdut.m_n)
meas tran master_pp pp master_out from=$&from to=48.4n
let master_swing_v = master_pp / 2
print master_swing_v
if tails = 3
  let slave_out = v(xdut.s) - v(xdut.s_n)
  meas tran slave_pp pp slave_out from=$&from to=48.4n
  let slave_swing_v = slave_pp / 2
  print slave_swing_v
end
let half = swing_pp / 2
set half_pp = "$&half"
set divides = 0
if abs(crossings - $window) < 0.5
  set divides = 1
  print swing_v
else
  echo "divider_dff: no division at 500 MHz"
end

* HIGHEST CLOCK
* Steps of 0.5 GHz up to 4 GHz and of a quarter above, then bisection to
* 50 MHz between the last clock that works and the first that fails.
set good = 0.5
set bad = 0
set clock = 1
set tries = 0
while ($divides = 1) & ($tries < 24)
  let clock_period = 1n / $clock
  let stop = 0.4n + $runs * clock_period
  let step = clock_period / 50
  let from = stop - $window * clock_period
  set stop = "$&stop"
  set step = "$&step"
  set from = "$&from"
  alterparam period = $&clock_period
  reset
  tran $step $stop 0 $step
  let out = v(xdut.qd) - v(xdut.qd_n)
  meas tran run_pp pp out from=$from to=$stop
  let n = length(out)
  let above = out gt 0
  let late = time ge $from
  let crossings = mean(abs(above[1, n - 1] - above[0, n - 2]) * late[1, n - 1]) * (n - 1)
  echo "study_dff: $clock GHz, $&crossings crossings, $&run_pp V peak to peak"
  if (abs(crossings - $window) < 0.5) & (run_pp >= $half_pp)
    set good = $clock
  else
    set bad = $clock
  end
  if $bad = 0
    if $clock < 4
      let next = $clock + 0.5
    else
      let next = $clock * 1.25
    end
    set clock = "$&next"
    if $clock > 20
      break
    end
  else
    if $bad - $good < 0.051
      break
    end
    let next = ($good + $bad) / 2
    set clock = "$&next"
  end
  let count = $tries + 1
  set tries = "$&count"
end
if ($divides = 1) & ($bad > 0)
  let fmax_ghz = $good
  print fmax_ghz
else
  echo "divider_dff: no highest clock found"
end

* START WITHOUT THE KICK
alterparam period = 2n
alterparam kick = 0
reset
tran 20p 80.4n 0 20p
let from = 80.4n - $window * 2n
let out = v(xdut.qd) - v(xdut.qd_n)
meas tran unkicked_pp pp out from=$&from to=80.4n
let n = length(out)
let above = out gt 0
let late = time ge from
let crossings = mean(abs(above[1, n - 1] - above[0, n - 2]) * late[1, n - 1]) * (n - 1)
let divides_unkicked = (abs(crossings - $window) lt 0.5) and (unkicked_pp ge $half_pp)
print divides_unkicked

* OFF CLOCK DEVICES
* CLK is high from 20.4 to 30.4 ns, when the master's tracking side is off,
* and low from 30.4 to 40.4 ns, when the slave's is.
alterparam period = 20n
alterparam kick = 1
reset
if tails = 3
  save all @n.xdut.xmaster.xc.nsg13_lv_nmos[ids] @n.xdut.xmaster.xtail.nsg13_lv_nmos[ids] @n.xdut.xslave.xc.nsg13_lv_nmos[ids] @n.xdut.xslave.xtail.nsg13_lv_nmos[ids]
  tran 20p 40.4n
  meas tran master_off find @n.xdut.xmaster.xc.nsg13_lv_nmos[ids] at=30.3n
  meas tran master_tail find @n.xdut.xmaster.xtail.nsg13_lv_nmos[ids] at=30.3n
  meas tran slave_off find @n.xdut.xslave.xc.nsg13_lv_nmos[ids] at=40.3n
  meas tran slave_tail find @n.xdut.xslave.xtail.nsg13_lv_nmos[ids] at=40.3n
else
  save all @n.xdut.xmaster.xc.nsg13_lv_nmos[ids] @n.xdut.xmaster.xtail.nsg13_lv_nmos[ids] @n.xdut.xsc.nsg13_lv_nmos[ids] @n.xdut.xts.nsg13_lv_nmos[ids]
  tran 20p 40.4n
  meas tran master_off find @n.xdut.xmaster.xc.nsg13_lv_nmos[ids] at=30.3n
  meas tran master_tail find @n.xdut.xmaster.xtail.nsg13_lv_nmos[ids] at=30.3n
  meas tran slave_off find @n.xdut.xsc.nsg13_lv_nmos[ids] at=40.3n
  meas tran slave_tail find @n.xdut.xts.nsg13_lv_nmos[ids] at=40.3n
end
let master_ratio_pct = 100 * master_off / master_tail
let slave_ratio_pct = 100 * slave_off / slave_tail
print master_ratio_pct slave_ratio_pct
.endc
.end
