Rovelle amplifier recovery from a railed output, 40 dB range
.include ../design/rovelle_bias.sp
.include ../design/rovelle_ota.sp
.include ../design/rovelle_ia_core.sp
.include ../design/rovelle_gain_div.sp
.include ../design/rovelle_trim_dac.sp
.include ../design/rovelle_ia.sp
.include ia_fixture.sp
* Trim at mid-scale (code 16)
.param vdd=1.8 range52=0 b4=1 b3=0 b2=0 b1=0 b0=0 sup_ac=0 cm_ac=0 pin_ac=0 planted=0 step=10m

* ELECTRODE SIGNAL
* A 20 mV differential step held for 1 ms asks for 2 V at OUT_IA, so the output rails and the feedback gate
* leaves its range before the step ends.
vdmp elp_src elcm pwl(0 0 0.2m 0 0.201m {step} 1.2m {step} 1.201m 0)
vdmn eln_src elcm pwl(0 0 0.2m 0 0.201m {-step} 1.2m {-step} 1.201m 0)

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
