* study_pair_forced: the chosen AND2 in each input state, its input wires forced to VDD less {on_below} V while they would carry the tail current and to VDD less {off_below} V while not, as a voltage-mode check drives pins, its outputs into a receiver
.param on_below=0.69 off_below=0.3
.param place=2 through_a=0 pair_w=3 pair_l=0.13 clamp_w=0.5
.include study_pair.inc
.include study_pair_and2.inc

va A 0 {vdd - off_below}
va_n A_N 0 {vdd - on_below}
vb B 0 {vdd - off_below}
vb_n B_N 0 {vdd - on_below}
xgate A A_N B B_N Y Y_N VBN VBP VDD 0 study_and2_receiving
xreceiver Y Y_N R R_N VBP VDD 0 pair_receiver

.csparam wire_on={vdd - on_below}
.csparam wire_off={vdd - off_below}

.control
* EACH STATE, 2 A + B
* Pin currents leave the AND2, in uA.
foreach state 0 1 2 3
  let a_one = floor($state / 2)
  let b_one = $state - 2 * a_one
  let a_level = wire_off * a_one + wire_on * (1 - a_one)
  let a_n_level = wire_on * a_one + wire_off * (1 - a_one)
  let b_level = wire_off * b_one + wire_on * (1 - b_one)
  let b_n_level = wire_on * b_one + wire_off * (1 - b_one)
  alter va dc = a_level
  alter va_n dc = a_n_level
  alter vb dc = b_level
  alter vb_n dc = b_n_level
  op
  let state{$state}_a_ua = 1e6 * i(va)
  let state{$state}_a_n_ua = 1e6 * i(va_n)
  let state{$state}_output_v = v(r) - v(r_n)
  print state{$state}_a_ua state{$state}_a_n_ua state{$state}_output_v
end
.endc
.end
