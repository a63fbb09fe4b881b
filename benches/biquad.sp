Biquad in the 1 kHz band, gain at 500 Hz and 1 kHz through the phase drivers
.include ../design/rovelle_biquad.sp

.param vdd=1.8
.param plot_data=0
.csparam plot_data={plot_data}
.param tm=833.33n period={12*tm} edge=2n

* SUPPLY AND BIAS
vsupply VDD 0 {vdd}
xbias VDD 0 0 VBP VBPC VBN VBNC VBT VREF_RAW rovelle_bias
xvref VDD 0 VREF_RAW VREF VREF VBP VBPC rovelle_ota
xdecouple_1 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple_2 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PHASES FROM THE LOGIC
* Each phase lasts 5 of 12 master cycles, and the early phases fall one master cycle sooner.
vp1 P1 0 pulse(0 {vdd} {tm} {edge} {edge} {5*tm-edge} {period})
vp1e P1E 0 pulse(0 {vdd} {tm} {edge} {edge} {4*tm-edge} {period})
vp2 P2 0 pulse(0 {vdd} {7*tm} {edge} {edge} {5*tm-edge} {period})
vp2e P2E 0 pulse(0 {vdd} {7*tm} {edge} {edge} {4*tm-edge} {period})
xphase VDD 0 0 0 CLKI P1 P2 P1E P2E PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB rovelle_phase_buf

* SOURCE AND LOAD
vtone tone VREF dc 0 sin(0 0.3 500)
rsource tone IN 10k
xbiquad VDD 0 IN OUT VREF PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB VBP VBPC rovelle_biquad
xload OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF
* Both integrators start at VREF, so that 1 ms is left to the tone's own transient.
.ic v(xbiquad.int1)=0.6 v(OUT)=0.6

.control
set num_threads=1
save v(IN) v(OUT)

* GAIN AT 500 HZ
* One tone period after 1 ms, taken as the ratio of the Fourier terms of OUT and IN at the tone.
tran 100n 3m 0 500n
let arg = 2*pi*500*time
let in_c = v(IN)*cos(arg)
let in_s = v(IN)*sin(arg)
let out_c = v(OUT)*cos(arg)
let out_s = v(OUT)*sin(arg)
meas tran in_c500 integ in_c from=1m to=3m
meas tran in_s500 integ in_s from=1m to=3m
meas tran out_c500 integ out_c from=1m to=3m
meas tran out_s500 integ out_s from=1m to=3m
let droop_db = 20*log10(sqrt(out_c500^2 + out_s500^2)/sqrt(in_c500^2 + in_s500^2))
print droop_db
set droop = $&droop_db

* GAIN AT 1 KHZ
alter @vtone[sin] = [ 0 0.3 1k ]
tran 100n 2m 0 500n
let arg = 2*pi*1k*time
let in_c = v(IN)*cos(arg)
let in_s = v(IN)*sin(arg)
let out_c = v(OUT)*cos(arg)
let out_s = v(OUT)*sin(arg)
meas tran in_c1k integ in_c from=1m to=2m
meas tran in_s1k integ in_s from=1m to=2m
meas tran out_c1k integ out_c from=1m to=2m
meas tran out_s1k integ out_s from=1m to=2m
let gain_1k_db = 20*log10(sqrt(out_c1k^2 + out_s1k^2)/sqrt(in_c1k^2 + in_s1k^2))
print gain_1k_db

* POLE FREQUENCY AND Q
* Those of the second-order low-pass that meets both gains, from 1/|H|^2 = (1 - (f/f0)^2)^2 + (f/(f0 Q))^2.
let droop_500 = $droop
let g500 = 10^(-droop_500/10)
let g1k = 10^(-gain_1k_db/10)
let u = sqrt(((g1k - 1)/1e6 - (g500 - 1)/2.5e5)/(1e6 - 2.5e5))
let v = (g500 - 1)/2.5e5 + 2*u - 2.5e5*u^2
let f0_hz = 1/sqrt(u)
let q = sqrt(u/v)
print f0_hz q

* PLOT DATA
* plot_data=1 writes the gain at six tones into the run's folder for tools/plots.py, each over whole periods
* after 1 ms.
if plot_data > 0.5
  echo "frequency gain_db" > biquad_tones.dat
  foreach tone 500 800 950 1050 1500 3000
    alter @vtone[sin] = [ 0 0.3 $tone ]
    let stop = 1m + ceil(1e-3 * $tone) / $tone
    set stop_s = $&stop
    tran 100n $stop_s 0 500n
    let arg = 2*pi*$tone*time
    let in_c = v(IN)*cos(arg)
    let in_s = v(IN)*sin(arg)
    let out_c = v(OUT)*cos(arg)
    let out_s = v(OUT)*sin(arg)
    meas tran tone_in_c integ in_c from=1m to=$stop_s
    meas tran tone_in_s integ in_s from=1m to=$stop_s
    meas tran tone_out_c integ out_c from=1m to=$stop_s
    meas tran tone_out_s integ out_s from=1m to=$stop_s
    let tone_db = 20*log10(sqrt(tone_out_c^2 + tone_out_s^2)/sqrt(tone_in_c^2 + tone_in_s^2))
    echo "$tone $&tone_db" >> biquad_tones.dat
  end
end
.endc
.end
