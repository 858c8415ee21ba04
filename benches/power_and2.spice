* power_and2: supply power of eleven extracted MCML AND2 in a chain and of eleven sg13g2_nand2_1, {cload} fF on every wire, against the frequency of the square wave that drives both, and the frequency at which the kit chain's power rises past the MCML chain's
.param cload=20 period=10n

* STIMULUS
vin IN 0 pulse({vdd - 0.5} {vdd} 1n 50p 50p {period / 2 - 50p} {period})
vin_n IN_N 0 pulse({vdd} {vdd - 0.5} 1n 50p 50p {period / 2 - 50p} {period})
vin_kit K0 0 pulse(0 {vdd} 1n 50p 50p {period / 2 - 50p} {period})

.include and2_chains.inc

.csparam supply={vdd}

.control
set crossover = failed
set found = 0
set last_mhz = 0
foreach mhz 10 20 50 100 200 500 1000
  let period = 1e-6 / $mhz
  alterparam period = $&period
  reset

  * SETTLING AND WINDOW
  * At least 20 ns of settling and a window of whole periods, at least two
  * and at least 20 ns. The small offsets keep ceil from rounding 20.000001 up.
  let skip = ceil(20n / period - 0.001)
  let count = ceil(20n / period - 0.001)
  if count < 2
    let count = 2
  end
  let stop = 1n + (skip + count) * period
  let step = max(period / 200, 10p)
  tran $&step $&stop
  let from = 0.5n + skip * period
  let to = from + count * period

  * POWER
  meas tran mcml_avg avg i(vdd_mcml) from=$&from to=$&to
  meas tran kit_avg avg i(vdd_kit) from=$&from to=$&to
  let mcml_uw_{$mhz}mhz = -1e6 * supply * mcml_avg
  let kit_uw_{$mhz}mhz = -1e6 * supply * kit_avg
  print mcml_uw_{$mhz}mhz kit_uw_{$mhz}mhz

  * SWING AT THE END
  * The MCML chain draws the same power whether it switches or not, so each
  * frequency also gives the swing at the eleventh receiver and at the kit
  * chain's tenth wire.
  let last = v(x11.qb) - v(x11.qb_n)
  meas tran last_pp pp last from=$&from to=$&to
  meas tran kit_last_pp pp v(k10) from=$&from to=$&to
  let mcml_swing_v_{$mhz}mhz = last_pp / 2
  let kit_swing_v_{$mhz}mhz = kit_last_pp
  print mcml_swing_v_{$mhz}mhz kit_swing_v_{$mhz}mhz

  * CROSSING
  * The first frequency step over which the kit chain's power rises past the
  * MCML chain's, interpolated linearly in frequency.
  let margin = kit_uw_{$mhz}mhz - mcml_uw_{$mhz}mhz
  if $last_mhz > 0
    let last_margin = $last_margin
    if (last_margin < 0) & (margin >= 0) & ($found = 0)
      let crossing_ghz = 1e-3 * ($last_mhz + ($mhz - $last_mhz) * last_margin / (last_margin - margin))
      set crossover = "$&crossing_ghz"
      set found = 1
    end
  end
  set last_mhz = $mhz
  set last_margin = "$&margin"
end

* With no crossing in the sweep the figure is printed as a failed measure.
echo "crossover_ghz = $crossover"
.endc
.end
