Rovelle amplifier gain at 500 Hz in both ranges
.include ../design/rovelle_bias.sp
.include ../design/rovelle_ota.sp
.include ../design/rovelle_ia_core.sp
.include ../design/rovelle_gain_div.sp
.include ../design/rovelle_trim_dac.sp
.include ../design/rovelle_ia.sp
.include ia_fixture.sp
* Trim at mid-scale (code 16)
.param vdd=1.8 range52=0 b4=1 b3=0 b2=0 b1=0 b0=0 sup_ac=0 cm_ac=0 pin_ac=0 planted=0
* plot_data=1 writes the gain curves into the run's folder for tools/plots.py
.param plot_data=0
.csparam plot_data={plot_data}

* ELECTRODE SIGNAL
vdmp elp_src elcm dc 0 ac 0.5
vdmn eln_src elcm dc 0 ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUT_IA VREF INP INN elp_src eln_src xia.FB xia.BALP xia.BALN

* 40 DB RANGE
op
let balp40_v = v(xia.BALP)
let baln40_v = v(xia.BALN)
let out40_v = v(OUT_IA) - v(VREF)
print balp40_v baln40_v out40_v
ac dec 20 0.1 10meg
let gain = db((v(OUT_IA) - v(VREF)) / (v(elp_src) - v(eln_src)))
let core = mag((v(xia.FB) - v(VREF)) / (v(INP) - v(INN)))
meas ac gain40_db find gain at=500
meas ac g_core40 find core at=500
print gain40_db g_core40
if plot_data > 0.5
  wrdata ia_gain_40.dat gain
end

* 52 DB RANGE
alterparam range52=1
reset
op
let balp52_v = v(xia.BALP)
let baln52_v = v(xia.BALN)
let out52_v = v(OUT_IA) - v(VREF)
print balp52_v baln52_v out52_v
ac dec 20 0.1 10meg
let gain = db((v(OUT_IA) - v(VREF)) / (v(elp_src) - v(eln_src)))
let core = mag((v(xia.FB) - v(VREF)) / (v(INP) - v(INN)))
meas ac gain52_db find gain at=500
meas ac g_core52 find core at=500
let corner_db = gain52_db - 3
meas ac bw52 when gain=corner_db fall=1 from=500
let bw52_khz = bw52 / 1000
print gain52_db g_core52 bw52_khz
if plot_data > 0.5
  wrdata ia_gain_52.dat gain
end
.endc
.end
