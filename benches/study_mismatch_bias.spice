* study_mismatch_bias: the change of one AND2's swing, read at its receiver, for 1 mV more threshold on each device of the bias cell
vdd VDD 0 {vdd}
vbias VDD_BIAS 0 {vdd}
xbias IREF ITAIL VBN VBP VDD_BIAS 0 fothar_mcml_bias_1

* REFERENCE
.include reference.inc

* GATE
* A and B are held at 1 by tails on A_N and B_N, and the outputs feed a
* receiver like the gates' own.
.subckt tie Y VBN VSS
XT Y VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4
.ends
.subckt receiver A A_N Q Q_N VBP VDD VSS
XP Q VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XPN Q_N VBP VDD VDD sg13_lv_pmos w=1u l=0.13u
XD Q Q VDD VDD sg13_lv_pmos w=2u l=0.2u
XDN Q_N Q_N VDD VDD sg13_lv_pmos w=2u l=0.2u
XX Q Q_N A VSS sg13_lv_nmos w=3u l=0.13u
XXN Q_N Q A_N VSS sg13_lv_nmos w=3u l=0.13u
XK Q VDD A VSS sg13_lv_nmos w=0.5u l=0.13u
XKN Q_N VDD A_N VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
xtie_a A_N VBN 0 tie
xtie_b B_N VBN 0 tie
xgate A A_N B B_N Y Y_N VBN VBP VDD 0 fothar_mcml_and2_1
xreceive Y Y_N Q Q_N VBP VDD 0 receiver

.control
op
let nominal = v(q) - v(q_n)
print nominal
* Each op opens a new plot, so the nominal swing is kept as a variable.
set nominal = "$&nominal"

* SENSITIVITIES
* Each device's delvto moves by 1 mV and is put back.
foreach device xp5 xp2 xp1 xp3 xp4 xqp xqd xoc xod xoe xof xcp
  alter @n.xbias.{$device}.nsg13_lv_pmos[delvto] = 0.001
  op
  let change = 1000 * (v(q) - v(q_n) - $nominal)
  echo "{$device}_mv_per_mv = $&change"
  alter @n.xbias.{$device}.nsg13_lv_pmos[delvto] = 0
end
foreach device xn2 xn3c xn3 xnc xrc xrt xqx xqu xql xqt xoa xob xot xog xoh
  alter @n.xbias.{$device}.nsg13_lv_nmos[delvto] = 0.001
  op
  let change = 1000 * (v(q) - v(q_n) - $nominal)
  echo "{$device}_mv_per_mv = $&change"
  alter @n.xbias.{$device}.nsg13_lv_nmos[delvto] = 0
end
.endc
.end
