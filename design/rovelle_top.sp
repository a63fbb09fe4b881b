.subckt rovelle_top VDD VSS INP INN OUT OUT_IA VREF CLK CLKI P1 P2 P1E P2E GAIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* BIAS AND REFERENCE
xbias VDD VSS vbp vbpc vbn vbnc vbt vref_raw rovelle_bias
xvref_buf VDD VSS vref_raw VREF VREF vbp vbpc rovelle_ota
* 4 pF of decoupling holds VREF against the biquad's charge kicks
xcvref1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xcvref2 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* AMPLIFIER
xia VDD VSS INP INN OUT_IA VREF GAIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 vbp vbpc vbt rovelle_ia

* FILTER AND CLOCK DRIVERS
xphase VDD VSS CLK CLKI P1 P2 P1E P2E ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb rovelle_phase_buf
xbiquad VDD VSS OUT_IA OUT VREF ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vbp vbpc rovelle_biquad
.ends
