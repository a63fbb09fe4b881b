Rovelle amplifier recovery from a railed output, 40 dB range
.include ../design/rovelle_bias.sp
.include ../design/rovelle_ota.sp
.include ../design/rovelle_ia_core.sp
.include ../design/rovelle_gain_div.sp
.include ../design/rovelle_trim_dac.sp
.include ../design/rovelle_ia.sp
.param vdd=1.8 range52=0 step=10m

* SUPPLY
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 0.5

* ELECTRODES
* A 20 mV differential step held for 1 ms asks for 2 V at OUT_IA, so the output rails and the feedback gate
* leaves its range before the step ends.
vdmp elp_src 0 pwl(0 0 0.2m 0 0.201m {step} 1.2m {step} 1.201m 0)
vdmn eln_src 0 pwl(0 0 0.2m 0 0.201m {-step} 1.2m {-step} 1.201m 0)
relp elp_src elp 10k
reln eln_src eln 10k
ccp elp INP 100n
ccn eln INN 100n
vbias bias 0 0.6
rbp INP bias 3.18meg
rbn INN bias 3.18meg

* CONTROL INPUTS
* Trim at mid-scale (code 16)
vgain gain_src 0 {range52*vdd}
rgain gain_src GAIN 1k
vtrim4 trim4_src 0 {vdd}
rtrim4 trim4_src TRIM4 1k
rtrim3 0 TRIM3 1k
rtrim2 0 TRIM2 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k

* BIAS AND REFERENCE
xbias VDD 0 VBP VBPC VBN VBNC VBT VREF_RAW rovelle_bias
xvref_buf VDD 0 VREF_RAW VREF VREF VBP VBPC rovelle_ota
xcvref1 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvref2 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* AMPLIFIER
* The MIM load stands for the biquad's input branch
xia VDD 0 INP INN OUT_IA VREF GAIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBT rovelle_ia
xload OUT_IA 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.control
set num_threads=1
save OUT_IA VREF xia.FB xia.BALP xia.BALN

foreach step 10e-3 -10e-3
  alterparam step = $step
  reset
  tran 1u 4m

  * RAILED STATE
  let d = v(OUT_IA) - v(VREF)
  meas tran railed_v find d at=1.1m
  meas tran fb_railed_v find v(xia.FB) at=1.1m
  meas tran balp_railed_v find v(xia.BALP) at=1.1m

  * RECOVERY
  * Time after the step ends until OUT_IA - VREF stays within 10 mV of its final value
  let final = d[length(d) - 1]
  let away = abs(d - final) gt 0.01
  let t_recover_us = (vecmax(away * time) - 1.201e-3) * 1e6
  if abs(railed_v) < 0.3
    echo "recovery: the output did not rail"
    quit 1
  end
  print railed_v fb_railed_v balp_railed_v t_recover_us
end
rusage everything
.endc
.end
