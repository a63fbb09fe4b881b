Rovelle amplifier gain at 500 Hz in both ranges
.include ../design/rovelle_bias.sp
.include ../design/rovelle_ota.sp
.include ../design/rovelle_ia_core.sp
.include ../design/rovelle_gain_div.sp
.include ../design/rovelle_trim_dac.sp
.include ../design/rovelle_ia.sp
.param vdd=1.8 range52=0

* SUPPLY
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 0.5

* ELECTRODES
* Balanced 10 kOhm electrodes, coupled at 0.5 Hz off chip and biased to 0.6 V
vdmp elp_src 0 dc 0 ac 0.5
vdmn eln_src 0 dc 0 ac 0.5 180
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
save OUT_IA VREF INP INN elp_src eln_src xia.FB xia.BALP xia.BALN

* 40 DB RANGE
op
let balp40_v = v(xia.BALP)
let baln40_v = v(xia.BALN)
let out40_v = v(OUT_IA) - v(VREF)
print balp40_v baln40_v out40_v
ac dec 20 1 10meg
let gain = db((v(OUT_IA) - v(VREF)) / (v(elp_src) - v(eln_src)))
let core = mag((v(xia.FB) - v(VREF)) / (v(INP) - v(INN)))
meas ac gain40_db find gain at=500
meas ac g_core40 find core at=500
print gain40_db g_core40

* 52 DB RANGE
alterparam range52=1
reset
op
let balp52_v = v(xia.BALP)
let baln52_v = v(xia.BALN)
let out52_v = v(OUT_IA) - v(VREF)
print balp52_v baln52_v out52_v
ac dec 20 1 10meg
let gain = db((v(OUT_IA) - v(VREF)) / (v(elp_src) - v(eln_src)))
let core = mag((v(xia.FB) - v(VREF)) / (v(INP) - v(INN)))
meas ac gain52_db find gain at=500
meas ac g_core52 find core at=500
let corner_db = gain52_db - 3
meas ac bw52 when gain=corner_db fall=1 from=500
let bw52_khz = bw52 / 1000
print gain52_db g_core52 bw52_khz
.endc
.end
