* study_kit_divider: the kit divider of spikes_dff alone, sg13g2_dfrbpq_1 with Q fed to D through sg13g2_inv_1, 5 fF on each wire, so that its supply current can be read on the kit's extracted cells while the MCML flip-flop has no layout
.param period=2n
vdd_kit VDD_KIT 0 {vdd}
vclk_kit CLK_KIT 0 pulse(0 {vdd} 0.4n 50p 50p {period / 2 - 50p} {period})
xkit KQ CLK_KIT KD VDD_KIT VDD_KIT 0 sg13g2_dfrbpq_1
xkit_inv KD KQ VDD_KIT 0 sg13g2_inv_1
ckq KQ 0 5f
ckd KD 0 5f

.control
* SUPPLY CURRENT
* The window and step limit are those of spikes_dff.
tran 2p 32.4n 0 2p
meas tran kit_pp pp i(vdd_kit) from=16.4n to=32.4n
meas tran kit_avg avg i(vdd_kit) from=16.4n to=32.4n
let kit_pp_ua = 1e6 * kit_pp
let kit_mean_ua = -1e6 * kit_avg
print kit_pp_ua kit_mean_ua
.endc
.end
