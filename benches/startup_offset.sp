Reference start-up with an offset of either sign on the bandgap amplifier
.include ../design/rovelle_bias.sp
.include ../design/rovelle_ota.sp

.param vdd=1.8
.param ramp=10u
.param sign=1

* SUPPLY
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply VDD 10

* BIAS AND REFERENCE BUFFER
xbias VDD 0 0 VBP VBPC VBN VBNC VBT VREF_RAW rovelle_bias
xvref_buf VDD 0 VREF_RAW VREF VREF VBP VBPC rovelle_ota
xdecouple_1 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple_2 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* AMPLIFIER OFFSET
* Current drawn from the mirror diode of the bandgap amplifier acts as an input offset that lifts its output,
* which is the sign that holds the core off. It follows the beta multiplier current, as the pair's gm does.
* 1.1 uS times the drop across R_B gives about 115 nA at tt, close to 10 mV at the pair's gm/ID of 23.6,
* and offset_mv prints the difference that the core nodes settle to.
boffset xbias.amp_mirror 0 i = {sign} * 1.1e-6 * (v(VDD) - v(xbias.pair_source))

* CHANNEL LOAD ON VREF
* The gain divider is taken to an output railed low, the worst pull on VREF while the channel starts.
xload_pins VREF 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xload_divider VREF 0 0 sky130_fd_pr__res_high_po w=0.36 l=515

.control
set num_threads=1
save v(VDD) v(VREF) v(xbias.pair_source) v(xbias.core_a) v(xbias.core_b)

foreach sign 1 -1
foreach ramp 10e-6 1e-3
  alterparam ramp = $ramp
  alterparam sign = $sign
  reset
  let stop = $ramp + 300e-6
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
  let t_settle_us = (t_settle - $ramp) * 1e6
  if t_settle_us < 0
    let t_settle_us = 0
  end
  let vref_err_pct = 100 * (vref_final - 0.6) / 0.6
  let offset_mv = 1000 * (v(xbias.core_b)[last] - v(xbias.core_a)[last])
  echo "t_settle_us = $&t_settle_us"
  echo "vref_err_pct = $&vref_err_pct"
  echo "offset_mv = $&offset_mv"
end
end
.endc

.end
