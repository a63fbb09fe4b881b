* Biquad run for the channel model: the two integrators' outputs sampled once a period, 1 kHz band, driven
* through the phase drivers from a 700 Hz tone.
.param tm=833.33n period={12*tm} edge=2n

* SUPPLY AND BIAS
vsupply VDD 0 {vdd}
xbias VDD 0 0 VBP VBPC VBN VBNC VBT VREF_RAW rovelle_bias
xvref VDD 0 VREF_RAW VREF VREF VBP VBPC rovelle_ota
xdecouple_1 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple_2 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PHASES
vp1 P1 0 pulse(0 {vdd} {tm} {edge} {edge} {5*tm-edge} {period})
vp1e P1E 0 pulse(0 {vdd} {tm} {edge} {edge} {4*tm-edge} {period})
vp2 P2 0 pulse(0 {vdd} {7*tm} {edge} {edge} {5*tm-edge} {period})
vp2e P2E 0 pulse(0 {vdd} {7*tm} {edge} {edge} {4*tm-edge} {period})
xphase VDD 0 0 0 CLKI P1 P2 P1E P2E PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB rovelle_phase_buf

* SOURCE AND LOAD
* A tone rather than a step, so that the input is not a constant that the fit confuses with the
* integrators' offsets.
vtone tone VREF dc 0 sin(0 0.05 700)
rsource tone IN 10k
xbiquad VDD 0 IN OUT VREF PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB VBP VBPC rovelle_biquad
xload OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF
.ic v(xbiquad.int1)=0.6 v(OUT)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(IN) v(OUT) v(VREF) v(xbiquad.int1)
tran 100n 0.8m 0 500n
wrdata biquad_samples.dat v(IN) v(xbiquad.int1) v(OUT) v(VREF)
.endc
