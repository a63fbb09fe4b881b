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

* CONTRIBUTIONS
* benches/noise_parts.py groups the integrated noise of every device from this file. It names the devices
* of an extracted input stage by their nets, since extraction renumbers them. On an extraction the two
* input-pair tails (and their cascodes) have nets that LVS cannot tell apart, so each pair of groups is
* reported as one.
set filetype=ascii
write noise_parts.raw
let vn_uvrms = inoise_total * 1e6
print vn_uvrms

.endc
.end
