* study_pair_levels: the chosen AND2 in each input state, its inputs drawn by tails as in a block, its outputs into a receiver
.param place=2 through_a=0 pair_w=3 pair_l=0.13 clamp_w=0.5
.include study_pair.inc
.include study_pair_and2.inc

* INPUT TAILS
* A pair is 1 while its complement wire carries the tail current. Each wire
* has a tail whose gate is VBN or ground, set for each state below.
ea GA 0 VBN 0 0
ea_n GA_N 0 VBN 0 1
eb GB 0 VBN 0 0
eb_n GB_N 0 VBN 0 1
va A SA 0
va_n A_N SA_N 0
vb B SB 0
vb_n B_N SB_N 0
XTA SA GA 0 0 sg13_lv_nmos w=2u l=1u m=4
XTAN SA_N GA_N 0 0 sg13_lv_nmos w=2u l=1u m=4
XTB SB GB 0 0 sg13_lv_nmos w=2u l=1u m=4
XTBN SB_N GB_N 0 0 sg13_lv_nmos w=2u l=1u m=4

xgate A A_N B B_N Y Y_N VBN VBP VDD 0 study_and2_receiving
xreceiver Y Y_N R R_N VBP VDD 0 pair_receiver

.control
* EACH STATE, 2 A + B
* Pin currents leave the AND2, in uA; wire voltages are those of its pins.
foreach state 0 1 2 3
  let a_one = floor($state / 2)
  let b_one = $state - 2 * a_one
  let a_zero = 1 - a_one
  let b_zero = 1 - b_one
  alter ea gain = a_zero
  alter ea_n gain = a_one
  alter eb gain = b_zero
  alter eb_n gain = b_one
  op
  let on_wire_v = v(a_n) * a_one + v(a) * a_zero
  let off_wire_v = v(a) * a_one + v(a_n) * a_zero
  let on_wire_ua = 1e6 * (i(va_n) * a_one + i(va) * a_zero)
  let state{$state}_output_v = v(r) - v(r_n)
  let state{$state}_y_v = v(y)
  let state{$state}_y_n_v = v(y_n)
  print on_wire_v off_wire_v on_wire_ua state{$state}_output_v state{$state}_y_v state{$state}_y_n_v
end
.endc
.end
