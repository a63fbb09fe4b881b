Rovelle channel gain, whole circuit with its clock logic
.include ../design/rovelle_ia.sp
.include ../design/rovelle_biquad.sp
.include ../design/rovelle_top.sp

.param vdd=1.8 range_db=40 band_hz=1000 tone_hz=500
.param gain_level={range_db > 46 ? vdd : 0}
.param band_level={band_hz > 500 ? vdd : 0}
.param amplitude={range_db > 46 ? 0.5m : 2m}
.param settle={band_hz > 500 ? 1m : 8m}
.param stop={settle + 1/tone_hz}

* SUPPLY
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 0.5

* ELECTRODES
* 0.5 Hz coupling off chip, 10 kOhm electrodes, bias to the 0.6 V input common mode
vsigp sigp vcm sin(0 {amplitude/2} {tone_hz} 0 0 0)
vsign sign vcm sin(0 {-amplitude/2} {tone_hz} 0 0 0)
vcm vcm 0 0.6
relp sigp elp 10k
reln sign eln 10k
ccp elp INP 100n
ccn eln INN 100n
rbp INP vcm 3.18meg
rbn INN vcm 3.18meg

* CONTROL INPUTS
vclk clk_src 0 pulse(0 {vdd} 100n 2n 2n 414.67n 833.33n)
rclk clk_src CLK 100
vrst rst_src 0 pwl(0 0 5u 0 5.002u {vdd})
rrst rst_src RST_N 1k
vband band_src 0 {band_level}
rband band_src BAND 1k
vgain gain_src 0 {gain_level}
rgain gain_src GAIN 1k
vtrim4 TRIM4 0 {vdd}
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0

* CHANNEL
xtop VDD 0 INP INN OUT OUT_IA VREF CLK CLKI P1 P2 P1E P2E GAIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rovelle_top
cload OUT 0 2p

* CLOCK LOGIC
* Bridge thresholds sit together at mid-supply, because an unknown band between them reads as a second clock edge.
abridge_in [CLKI RST_N BAND] [dclk drst dband] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
aclkgen [dclk drst dband] [dph1 dph2 dph1e dph2e] clkgen
.model clkgen d_cosim simulation="ivlng" sim_args=["$ROOT/build/clkgen/rovelle_clkgen.vvp"]
abridge_out [dph1 dph2 dph1e dph2e] [P1 P2 P1E P2E] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* TONE FREQUENCY
vtone tone 0 {tone_hz}
rtone tone 0 1meg

* KLU and a looser charge tolerance cut the time points at each 2 ns clock edge about threefold. The default
* chgtol also rejects many steps around the edges, and a rejected step after a logic event makes the Icarus
* shim report a time reversal.
.option klu chgtol=1e-12
.tran 100n {stop}

.control
set num_threads=1
save v(OUT) v(VREF) v(sigp) v(sign) v(tone)
run
rusage everything

* TONE GAIN
let f0 = v(tone)[0]
let tend = time[length(time) - 1]
let tstart = tend - 1 / f0
let ys = (v(OUT) - v(VREF)) * sin(2 * pi * f0 * time)
let yc = (v(OUT) - v(VREF)) * cos(2 * pi * f0 * time)
let xs = (v(sigp) - v(sign)) * sin(2 * pi * f0 * time)
let xc = (v(sigp) - v(sign)) * cos(2 * pi * f0 * time)
meas tran out_s integ ys from=$&tstart to=$&tend
meas tran out_c integ yc from=$&tstart to=$&tend
meas tran in_s integ xs from=$&tstart to=$&tend
meas tran in_c integ xc from=$&tstart to=$&tend
if (out_s = 0 and out_c = 0) or (in_s = 0 and in_c = 0)
  echo "channel: no tone found"
  quit 1
end
let gain_db = 20 * log10(sqrt(out_s^2 + out_c^2) / sqrt(in_s^2 + in_c^2))
print gain_db
.endc
.end
