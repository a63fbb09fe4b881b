Rovelle channel gain, whole circuit with its clock logic
.include ../design/rovelle_ia.sp
.include ../design/rovelle_biquad.sp
.include ../design/rovelle_top.sp

.param vdd=1.8 range_db=40 band_hz=1000 tone_hz=500
.param gain_level={range_db > 46 ? vdd : 0}
.param band_level={band_hz > 500 ? vdd : 0}
.param amplitude={range_db > 46 ? 0.5m : 2m}
.param settle={band_hz > 500 ? 1m : 8m}
* pd_cycle=1 reads the gain in a tone period before a 200 us power-down and again in the last period after it.
* The period before starts 1 ms later than the gain rows' period, because at 1 ms the biquad's start-up
* transient still adds about 0.05 dB at tt, which would read as a shift across the power-down.
.param pd_cycle=0
.csparam pd_cycle={pd_cycle}
.csparam settle_s={settle}
.param pd_on={settle + pd_cycle * 1m + 1/tone_hz}
.param pd_off={pd_on + 200u}
.param stop={settle + 1/tone_hz + pd_cycle * (1m + 200u + settle + 1/tone_hz)}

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
vclk clk_src 0 pulse(0 {vdd} 100n 10n 10n 406.67n 833.33n)
rclk clk_src CLK 100
vrst rst_src 0 pwl(0 0 5u 0 5.002u {vdd})
rrst rst_src RST_N 1k
vpd pd_src 0 pwl(0 0 {pd_on} 0 {pd_on + 10n} {pd_cycle * vdd} {pd_off} {pd_cycle * vdd} {pd_off + 10n} 0)
rpd pd_src PD 1k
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
xtop VDD 0 PD INP INN OUT OUT_IA VREF CLK CLKI P1 P2 P1E P2E GAIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rovelle_top
xload OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF

* CLOCK LOGIC
* Bridge thresholds sit together at mid-supply, because an unknown band between them reads as a second clock edge.
abridge_in [CLKI RST_N PD BAND] [dclk drst dpd dband] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
aclkgen [dclk drst dpd dband] [dph1 dph2 dph1e dph2e] clkgen
.model clkgen d_cosim simulation="ivlng" sim_args=["$ROOT/build/clkgen/rovelle_clkgen.vvp"]
abridge_out [dph1 dph2 dph1e dph2e] [P1 P2 P1E P2E] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n

* TONE FREQUENCY
vtone tone 0 {tone_hz}
rtone tone 0 1meg

* KLU and a looser charge tolerance cut the time points at each clock edge about threefold. The default
* chgtol also rejects many steps around the edges, and a rejected step after a logic event makes the Icarus
* shim report a time reversal. 10 ns clock edges and a 1 us step take 16 to 22% fewer time points than 2 ns and
* 100 ns, and move the gains by less than 0.001 dB.
* XSPICE lowers trtol from 7 to 1 in any deck with code models, here only the bridges and the logic. xtrtol=7
* restores it. At tt the 1 kHz runs then take a fifth less time and the 150 Hz run an eighth less, and the gains
* and VREF's error move by less than 0.001 dB and 0.001 mV.
.option klu chgtol=1e-12 xtrtol=7
.tran 1u {stop}

.control
set num_threads=1
save v(OUT) v(VREF) v(sigp) v(sign) v(tone) v(xtop.ph1e) v(xtop.ph2e)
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

* GAIN BEFORE A POWER-DOWN CYCLE
if pd_cycle > 0.5
  let tbefore = tstart - 200e-6 - settle_s - 1 / f0
  let tbefore_end = tbefore + 1 / f0
  meas tran before_out_s integ ys from=$&tbefore to=$&tbefore_end
  meas tran before_out_c integ yc from=$&tbefore to=$&tbefore_end
  meas tran before_in_s integ xs from=$&tbefore to=$&tbefore_end
  meas tran before_in_c integ xc from=$&tbefore to=$&tbefore_end
  let gain_before_db = 20 * log10(sqrt(before_out_s^2 + before_out_c^2) / sqrt(before_in_s^2 + before_in_c^2))
  let pd_shift_db = gain_db - gain_before_db
  print gain_before_db pd_shift_db
end

* VREF AT THE SAMPLING INSTANTS
* vref_err_mv is the largest |VREF - VREF at the operating point, before the clock starts|, read at the last time
* point before each fall of ph1e and ph2e in the tone window, where the biquad's capacitors sample. The falls are
* found by vector compare and counted first, so that no meas is left to fail and keep an old value.
let last = length(time) - 1
let later = time[1, last]
let vref_before = v(VREF)[0, last - 1]
let level = vecmax(v(xtop.ph1e)) / 2
let early1 = v(xtop.ph1e)
let early2 = v(xtop.ph2e)
let inside = (later ge tstart) * (later le tend)
let falls1 = (early1[0, last - 1] gt level) * (early1[1, last] le level) * inside
let falls2 = (early2[0, last - 1] gt level) * (early2[1, last] le level) * inside
* mean times length is not exactly whole, so the counts are rounded
let count1 = floor(mean(falls1) * length(falls1) + 0.5)
let count2 = floor(mean(falls2) * length(falls2) + 0.5)
if count1 < 10 or count2 < 10 or abs(count1 - count2) > 1
  echo "channel: ph1e and ph2e do not both fall through the tone window"
  quit 1
end
let vref_err_mv = vecmax(abs(vref_before - v(VREF)[0]) * (falls1 + falls2)) * 1e3
print vref_err_mv
.endc
.end
