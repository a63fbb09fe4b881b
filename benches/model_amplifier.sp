* Amplifier runs for the channel model: gain at 500 Hz in both ranges, input-referred noise density, trim step
* and DC transfer, each in the 52 dB range unless named.
.param range52=1 b4=1 b3=0 b2=0 b1=0 b0=0 sup_ac=0 cm_ac=0 pin_ac=0 dm_ac=1 planted=0

* ELECTRODE SIGNAL
vdmp elp_src elcm dc 0 ac {dm_ac/2}
vdmn eln_src elcm dc 0 ac {dm_ac/2} 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* GAIN AT 500 HZ
* From the electrode sources to OUT_IA - VREF, the same two points as the channel bench.
op
ac lin 1 500 500
let gain52_vv = vm(OUT_IA,VREF)
print gain52_vv
alterparam range52=0
reset
op
ac lin 1 500 500
let gain40_vv = vm(OUT_IA,VREF)
print gain40_vv

* NOISE DENSITY
alterparam range52=1
alterparam dm_ac=0
alterparam pin_ac=1
reset
op
noise v(OUT_IA,VREF) vpin dec 5 0.5 10k 1
setplot previous
wrdata amplifier_noise.dat inoise_spectrum

* TRIM STEP
* Codes 15 and 16 lie half a step either side of mid-scale.
alterparam pin_ac=0
alterparam b4=0
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
op
let out15_v = v(OUT_IA) - v(VREF)
print out15_v
alterparam b4=1
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
op
let out16_v = v(OUT_IA) - v(VREF)
print out16_v

* DC TRANSFER AND SWING
* planted is a DC difference on the electrode bias, so it acts as an input offset.
dc vplant -0.4m 0.8m 0.05m
let transfer = v(OUT_IA) - v(VREF)
wrdata amplifier_transfer.dat transfer
dc vplant -5m 5m 10m
let swing_low_v = v(OUT_IA)[0] - v(VREF)[0]
let swing_high_v = v(OUT_IA)[1] - v(VREF)[1]
print swing_low_v swing_high_v
.endc
