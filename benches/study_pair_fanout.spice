* study_pair_fanout: current-mode nets of more than one sink, {cload} fF on each wire: two receivers on one net (fanout=1), a fan-out cell of two or four outputs (fanout=2, 4), a clock net to eight flip-flops (fanout=8)
.param cload=20 fanout=1 period=10n
.param place=2 through_a=0 pair_w=2 pair_l=0.13 clamp_w=0
.include study_pair.inc

* FAN-OUT CELLS
* One receiver, and one pair with its own tail for each output.
.subckt pair_buffer Q Q_N O O_N VBN VSS
XB O_N Q T VSS sg13_lv_nmos w=2u l=0.13u
XBN O Q_N T VSS sg13_lv_nmos w=2u l=0.13u
XT T VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4
.ends
.subckt pair_fanout2 W W_N O1 O1_N O2 O2_N VBN VBP VDD VSS
xreceiver W W_N Q Q_N VBP VDD VSS pair_receiver
xbuffer1 Q Q_N O1 O1_N VBN VSS pair_buffer
xbuffer2 Q Q_N O2 O2_N VBN VSS pair_buffer
.ends
.subckt pair_fanout4 W W_N O1 O1_N O2 O2_N O3 O3_N O4 O4_N VBN VBP VDD VSS
xreceiver W W_N Q Q_N VBP VDD VSS pair_receiver
xbuffer1 Q Q_N O1 O1_N VBN VSS pair_buffer
xbuffer2 Q Q_N O2 O2_N VBN VSS pair_buffer
xbuffer3 Q Q_N O3 O3_N VBN VSS pair_buffer
xbuffer4 Q Q_N O4 O4_N VBN VSS pair_buffer
.ends

* FLIP-FLOP CLOCK INPUT
* A receiver driving the clock pairs of the master and the slave latch, each
* with its own tail. The pairs' drains go to VDD in place of the latches.
.subckt clock_input W W_N VBN VBP VDD VSS
xreceiver W W_N C C_N VBP VDD VSS pair_receiver
XMC VDD C TM VSS sg13_lv_nmos w=2u l=0.13u
XMCN VDD C_N TM VSS sg13_lv_nmos w=2u l=0.13u
XMT TM VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4
XSC VDD C_N TS VSS sg13_lv_nmos w=2u l=0.13u
XSCN VDD C TS VSS sg13_lv_nmos w=2u l=0.13u
XST TS VBN VSS VSS sg13_lv_nmos w=2u l=1u m=4
.ends

.subckt wire W W_N
cwire W 0 {cload * 1f}
cwire_n W_N 0 {cload * 1f}
.ends

* SOURCE
* The first stage turns the ideal input into a receiver's output, and the
* driving tree puts it on the net D.
vin Y0 0 pulse({vdd - 0.5} {vdd} 1n 50p 50p {period / 2 - 50p} {period})
vin_n Y0_N 0 pulse({vdd} {vdd - 0.5} 1n 50p 50p {period / 2 - 50p} {period})
x1 AH AL Y0 Y0_N Y1 Y1_N VBN VBP VDD stage load_true={cload} load_complement={cload}
xdrive AH AL Y1 Y1_N D D_N VBN VDD 0 pair_tree
xwire D D_N wire

* SINKS
* Each sink's receiver output is R1 to R8; for fanout=1 and the fan-out
* cells, one more gate follows each sink, its receiver output being S1 to S4.
.if (fanout == 1)
xsink1 D D_N R1 R1_N VBP VDD 0 pair_receiver
xsink2 D D_N R2 R2_N VBP VDD 0 pair_receiver
xnext1 AH AL R1 R1_N S1 S1_N VBN VBP VDD stage load_true={cload} load_complement={cload}
xnext2 AH AL R2 R2_N S2 S2_N VBN VBP VDD stage load_true={cload} load_complement={cload}
.endif
.if (fanout == 2)
xfanout D D_N O1 O1_N O2 O2_N VBN VBP VDD 0 pair_fanout2
xwire1 O1 O1_N wire
xwire2 O2 O2_N wire
xsink1 O1 O1_N R1 R1_N VBP VDD 0 pair_receiver
xsink2 O2 O2_N R2 R2_N VBP VDD 0 pair_receiver
xnext1 AH AL R1 R1_N S1 S1_N VBN VBP VDD stage load_true={cload} load_complement={cload}
xnext2 AH AL R2 R2_N S2 S2_N VBN VBP VDD stage load_true={cload} load_complement={cload}
.endif
.if (fanout == 4)
xfanout D D_N O1 O1_N O2 O2_N O3 O3_N O4 O4_N VBN VBP VDD 0 pair_fanout4
xwire1 O1 O1_N wire
xwire2 O2 O2_N wire
xwire3 O3 O3_N wire
xwire4 O4 O4_N wire
xsink1 O1 O1_N R1 R1_N VBP VDD 0 pair_receiver
xsink2 O2 O2_N R2 R2_N VBP VDD 0 pair_receiver
xsink3 O3 O3_N R3 R3_N VBP VDD 0 pair_receiver
xsink4 O4 O4_N R4 R4_N VBP VDD 0 pair_receiver
xnext1 AH AL R1 R1_N S1 S1_N VBN VBP VDD stage load_true={cload} load_complement={cload}
xnext2 AH AL R2 R2_N S2 S2_N VBN VBP VDD stage load_true={cload} load_complement={cload}
xnext3 AH AL R3 R3_N S3 S3_N VBN VBP VDD stage load_true={cload} load_complement={cload}
xnext4 AH AL R4 R4_N S4 S4_N VBN VBP VDD stage load_true={cload} load_complement={cload}
.endif
.if (fanout == 8)
* A fan-out cell of two feeds two of four, whose outputs each go to one
* flip-flop's clock input.
xroot D D_N E1 E1_N E2 E2_N VBN VBP VDD 0 pair_fanout2
xwire_e1 E1 E1_N wire
xwire_e2 E2 E2_N wire
xleft E1 E1_N O1 O1_N O2 O2_N O3 O3_N O4 O4_N VBN VBP VDD 0 pair_fanout4
xright E2 E2_N O5 O5_N O6 O6_N O7 O7_N O8 O8_N VBN VBP VDD 0 pair_fanout4
xwire1 O1 O1_N wire
xwire2 O2 O2_N wire
xwire3 O3 O3_N wire
xwire4 O4 O4_N wire
xwire5 O5 O5_N wire
xwire6 O6 O6_N wire
xwire7 O7 O7_N wire
xwire8 O8 O8_N wire
xclock1 O1 O1_N VBN VBP VDD 0 clock_input
xclock2 O2 O2_N VBN VBP VDD 0 clock_input
xclock3 O3 O3_N VBN VBP VDD 0 clock_input
xclock4 O4 O4_N VBN VBP VDD 0 clock_input
xclock5 O5 O5_N VBN VBP VDD 0 clock_input
xclock6 O6 O6_N VBN VBP VDD 0 clock_input
xclock7 O7 O7_N VBN VBP VDD 0 clock_input
xclock8 O8 O8_N VBN VBP VDD 0 clock_input
.endif

.tran 5p {3 * period + 1n}

.csparam fanout={fanout}
.csparam period={period}

.control
* SINK NAMES
if fanout = 8
  set sinks = ( xclock1.c xclock2.c xclock3.c xclock4.c xclock5.c xclock6.c xclock7.c xclock8.c )
  set next = ( )
else
  if fanout = 4
    set sinks = ( r1 r2 r3 r4 )
    set next = ( s1 s2 s3 s4 )
  else
    set sinks = ( r1 r2 )
    set next = ( s1 s2 )
  end
end

run
let window_start = 2 * period + 0.5n
let window_end = 3 * period + 0.5n
let input = v(y1) - v(y1_n)
meas tran source_pp pp input from=$&window_start to=$&window_end

* SWING AND DELAY AT EACH SINK
* The delay runs from the driving tree's input to the sink's receiver output,
* on the rising and the falling edge in the window.
let sink_swing_v = 1
let sink_delay_least = 1
let sink_delay_most = 0
foreach sink $sinks
  let output = v({$sink}) - v({$sink}_n)
  meas tran sink_pp pp output from=$&window_start to=$&window_end
  if sink_pp / 2 < sink_swing_v
    let sink_swing_v = sink_pp / 2
  end
  meas tran rise trig input val=0 rise=3 targ output val=0 rise=3
  meas tran fall trig input val=0 fall=2 targ output val=0 fall=2
  foreach edge rise fall
    if $edge < sink_delay_least
      let sink_delay_least = $edge
    end
    if $edge > sink_delay_most
      let sink_delay_most = $edge
    end
  end
end
let sink_delay_least_ps = 1e12 * sink_delay_least
let sink_delay_most_ps = 1e12 * sink_delay_most
let sink_skew_ps = sink_delay_most_ps - sink_delay_least_ps
print sink_swing_v sink_delay_least_ps sink_delay_most_ps sink_skew_ps

* ONE STAGE LATER
if fanout < 8
  let next_swing_v = 1
  foreach sink $next
    let output = v({$sink}) - v({$sink}_n)
    meas tran next_pp pp output from=$&window_start to=$&window_end
    if next_pp / 2 < next_swing_v
      let next_swing_v = next_pp / 2
    end
  end
  print next_swing_v
end
.endc
.end
