Rovelle amplifier input-referred noise, 52 dB range
.include ../design/rovelle_bias.sp
.include ../design/rovelle_ota.sp
.include ../design/rovelle_ia_core.sp
.include ../design/rovelle_gain_div.sp
.include ../design/rovelle_trim_dac.sp
.include ../design/rovelle_ia.sp
.param vdd=1.8

* SUPPLY
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 0.5 noisy=0

* ELECTRODES
* The off-chip network only sets the bias and is noiseless. The test source sits in series with INP at the pin,
* so the figure is the amplifier's own and not shaped by the 0.5 Hz coupling.
vbias bias 0 0.6
relp bias elp 10k noisy=0
reln bias eln 10k noisy=0
ccp elp pin_p 100n
ccn eln INN 100n
rbp pin_p bias 3.18meg noisy=0
rbn INN bias 3.18meg noisy=0
vsig INP pin_p dc 0 ac 1

* CONTROL INPUTS
vgain gain_src 0 {vdd}
rgain gain_src GAIN 1k noisy=0
vtrim4 trim4_src 0 {vdd}
rtrim4 trim4_src TRIM4 1k noisy=0
rtrim3 0 TRIM3 1k noisy=0
rtrim2 0 TRIM2 1k noisy=0
rtrim1 0 TRIM1 1k noisy=0
rtrim0 0 TRIM0 1k noisy=0

* BIAS AND REFERENCE
xbias VDD 0 VBP VBPC VBN VBNC VBT VREF_RAW rovelle_bias
xvref_buf VDD 0 VREF_RAW VREF VREF VBP VBPC rovelle_ota
xcvref1 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvref2 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* AMPLIFIER
xia VDD 0 INP INN OUT_IA VREF GAIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBT rovelle_ia
xload OUT_IA 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.control
set num_threads=1
op
* 44 points a decade from 0.5 Hz put the last point at 150.05 Hz, so the band reaches 150 Hz.
noise v(OUT_IA,VREF) vsig dec 44 0.5 150.1 1
let vn_uvrms = inoise_total * 1e6
print vn_uvrms

* CONTRIBUTIONS
* Input-referred, in uVrms. Stacked tail units, trim units and string units are summed per group.
let gain = onoise_total / inoise_total
set pfet = msky130_fd_pr__pfet_01v8
set pfet_lvt = msky130_fd_pr__pfet_01v8_lvt
set nfet = msky130_fd_pr__nfet_01v8
set nfet_lvt = msky130_fd_pr__nfet_01v8_lvt
let share = vector(28)
let share[0] = onoise_total.m.xia.xcore.xm1.$pfet_lvt
let share[1] = onoise_total.m.xia.xcore.xm2.$pfet_lvt
let share[2] = onoise_total.m.xia.xcore.xm3.$pfet_lvt
let share[3] = onoise_total.m.xia.xcore.xm4.$pfet_lvt
let share[4] = onoise_total.m.xia.xcore.xm5.$nfet_lvt
let share[5] = onoise_total.m.xia.xcore.xm6.$nfet_lvt
let power = 0
foreach unit 1 2 3 4 5
  let power = power + onoise_total.m.xia.xcore.xtail_in1_{$unit}.$pfet^2 + onoise_total.m.xia.xcore.xcasc_in1_{$unit}.$pfet^2
end
let share[6] = sqrt(power)
let power = 0
foreach unit 1 2 3 4 5
  let power = power + onoise_total.m.xia.xcore.xtail_in2_{$unit}.$pfet^2 + onoise_total.m.xia.xcore.xcasc_in2_{$unit}.$pfet^2
end
let share[7] = sqrt(power)
let power = onoise_total.m.xia.xcore.xcasc_fb1.$pfet^2
foreach level a b c d
  foreach unit 1 2 3 4
    let power = power + onoise_total.m.xia.xcore.xtail_fb1{$level}_{$unit}.$pfet^2
  end
end
let share[8] = sqrt(power)
let power = onoise_total.m.xia.xcore.xcasc_fb2.$pfet^2
foreach level a b c d
  foreach unit 1 2 3 4
    let power = power + onoise_total.m.xia.xcore.xtail_fb2{$level}_{$unit}.$pfet^2
  end
end
let share[9] = sqrt(power)
let share[10] = sqrt(onoise_total_r.xia.xcore.xr1p.rbody^2 + onoise_total_r.xia.xcore.xr1p.rhead^2)
let share[11] = sqrt(onoise_total_r.xia.xcore.xr1n.rbody^2 + onoise_total_r.xia.xcore.xr1n.rhead^2)
let share[12] = sqrt(onoise_total_r.xia.xcore.xr2.rbody^2 + onoise_total_r.xia.xcore.xr2.rhead^2)
let share[13] = sqrt(onoise_total_r.xia.xcore.xrab.rbody^2 + onoise_total_r.xia.xcore.xrab.rhead^2)
let share[14] = sqrt(onoise_total_r.xia.xcore.xrs5.rbody^2 + onoise_total_r.xia.xcore.xrs5.rhead^2)
let share[15] = sqrt(onoise_total_r.xia.xcore.xrs6.rbody^2 + onoise_total_r.xia.xcore.xrs6.rhead^2)
let power = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let power = power + onoise_total.m.xia.xtrim.xunit{$unit}.$pfet^2
end
let share[16] = sqrt(power)
let power = 0
foreach bit 0 1 2 3 4
  let power = power + onoise_total.m.xia.xtrim.xsteer{$bit}_n.$pfet^2 + onoise_total.m.xia.xtrim.xsteer{$bit}_p.$pfet^2
end
let share[17] = sqrt(power)
let power = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let power = power + onoise_total_r.xia.xdiv.xunit{$unit}.rbody^2 + onoise_total_r.xia.xdiv.xunit{$unit}.rhead^2
end
let share[18] = sqrt(power)
let share[19] = onoise_total.m.xia.xota.xtail.$pfet
let share[20] = onoise_total.m.xia.xota.xinp.$pfet_lvt
let share[21] = onoise_total.m.xia.xota.xinn.$pfet_lvt
let share[22] = onoise_total.m.xia.xota.xload_diode.$nfet
let share[23] = onoise_total.m.xia.xota.xload.$nfet
let share[24] = onoise_total.m.xia.xota.xdrive.$nfet
let share[25] = onoise_total.m.xia.xota.xsource_unit.$pfet
let share[26] = onoise_total.m.xia.xota.xsource.$pfet
let share[27] = sqrt(onoise_total_r.xia.xota.xnull.rbody^2 + onoise_total_r.xia.xota.xnull.rhead^2)
set labels = ( xia.xcore.xm1 xia.xcore.xm2 xia.xcore.xm3 xia.xcore.xm4 xia.xcore.xm5 xia.xcore.xm6 )
set labels = ( $labels xia.xcore.xtail_in1 xia.xcore.xtail_in2 xia.xcore.xtail_fb1 xia.xcore.xtail_fb2 )
set labels = ( $labels xia.xcore.xr1p xia.xcore.xr1n xia.xcore.xr2 xia.xcore.xrab xia.xcore.xrs5 xia.xcore.xrs6 )
set labels = ( $labels xia.xtrim.xunit xia.xtrim.xsteer xia.xdiv.xunit )
set labels = ( $labels xia.xota.xtail xia.xota.xinp xia.xota.xinn xia.xota.xload_diode xia.xota.xload )
set labels = ( $labels xia.xota.xdrive xia.xota.xsource_unit xia.xota.xsource xia.xota.xnull )
let share = share / gain * 1e6
let rest_power = vn_uvrms^2 - mean(share^2) * length(share)
if rest_power < 0
  let rest_power = 0
end
let shown = floor(sqrt(rest_power) * 1000 + 0.5) / 1000
echo "contrib bias, vref_buf and the rest $&shown uVrms"

* TEN LARGEST
let rank = 0
while rank < 10
  let largest = -1
  let index = 0
  foreach label $labels
    if share[index] > largest
      let largest = share[index]
      let best = index
      set best_label = $label
    end
    let index = index + 1
  end
  let shown = floor(largest * 1000 + 0.5) / 1000
  echo "contrib $best_label $&shown uVrms"
  let share[best] = -1
  let rank = rank + 1
end
.endc
.end
