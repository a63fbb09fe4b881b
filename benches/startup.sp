Reference start-up from zero state after fast and slow supply ramps, and wake-up from power-down
.include ../design/rovelle_bias.sp
.include ../design/rovelle_ota.sp

.param vdd=1.8
.param ramp=10u
.param wake=0 sign=0
.param release=100u
.param plot_data=0
.csparam plot_data={plot_data}

* SUPPLY
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply VDD 10

* BIAS AND REFERENCE BUFFER
vpd pd_src 0 pwl(0 {wake * vdd} {release} {wake * vdd} {release + 10n} 0)
rpd pd_src PD 1k
xbias VDD 0 PD VBP VBPC VBN VBNC VBT VREF_RAW rovelle_bias
xvref_buf VDD 0 VREF_RAW VREF VREF VBP VBPC rovelle_ota
xdecouple_1 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple_2 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* AMPLIFIER OFFSET
* For the wake-up cases, an offset of either sign on the bandgap amplifier, drawn as in startup_offset.
boffset xbias.amp_mirror 0 i = {sign} * 1.1e-6 * (v(VDD) - v(xbias.pair_source))

* CHANNEL LOAD ON VREF
* The gain divider is taken to an output railed low, the worst pull on VREF while the channel starts.
xload_pins VREF 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xload_divider VREF 0 0 sky130_fd_pr__res_high_po w=0.36 l=515

.control
set num_threads=1
save v(VDD) v(VREF) v(xbias.pair_source)

* Cases 1 and 2 start from supply ramps of 10 us and 1 ms. Cases 3 and 4 ramp the supply in 10 us with PD
* high and release PD 100 us later, with an amplifier offset of each sign.
foreach case 1 2 3 4
  let ramp_s = 10e-6
  set ramp_name = "10e-6"
  let wake_on = 0
  let sign_v = 0
  if $case = 2
    let ramp_s = 1e-3
    set ramp_name = "1e-3"
  end
  let start = ramp_s
  let stop = ramp_s + 300e-6
  if $case > 2
    let wake_on = 1
    let sign_v = 7 - 2 * $case
    let start = 100e-6
    let stop = 400e-6
  end
  alterparam ramp = $&ramp_s
  alterparam wake = $&wake_on
  alterparam sign = $&sign_v
  reset
  tran 0.2u $&stop 0 1u uic

  * VREF band
  let last = length(time) - 1
  let vref_final = v(VREF)[last]
  let vref_out = abs(v(VREF) - 0.6) gt 0.06
  let t_vref = vecmax(vref_out * time)

  * Beta multiplier current, read across R_B
  * A final drop below 30 mV means the multiplier never started, so it counts as unsettled.
  let drop = v(VDD) - v(xbias.pair_source)
  let drop_final = drop[last]
  let t_drop = time[last]
  if drop_final > 0.03
    let drop_out = abs(drop - drop_final) gt (0.1 * drop_final)
    let t_drop = vecmax(drop_out * time)
  end

  let t_settle = t_vref
  if t_drop > t_vref
    let t_settle = t_drop
  end
  let t_settle_us = (t_settle - start) * 1e6
  if t_settle_us < 0
    let t_settle_us = 0
  end
  let vref_err_pct = 100 * (vref_final - 0.6) / 0.6

  if wake_on > 0.5
    echo "t_wake_us = $&t_settle_us"
    echo "wake_vref_err_pct = $&vref_err_pct"
  else
    echo "t_settle_us = $&t_settle_us"
    echo "vref_err_pct = $&vref_err_pct"
  end

  * plot_data=1 writes the ramp cases' waveforms into the run's folder for tools/plots.py
  if plot_data > 0.5 and wake_on < 0.5
    let vdd_v = v(VDD)
    let vref_v = v(VREF)
    set wr_singlescale
    set wr_vecnames
    wrdata startup_{$ramp_name}.dat vdd_v vref_v drop
  end
end
.endc

.end
