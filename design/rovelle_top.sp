.subckt rovelle_top VDD VSS PD INP INN OUT OUT_IA VREF CLK CLKI P1 P2 P1E P2E GAIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* BIAS AND REFERENCE
xbias VDD VSS PD vbp vbpc vbn vbnc vbt vref_raw rovelle_bias
xvref_buf VDD VSS vref_raw VREF VREF vbp vbpc rovelle_ota
* 4 pF of decoupling holds VREF against the biquad's charge kicks
xcvref1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xcvref2 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* AMPLIFIER
xia VDD VSS INP INN OUT_IA VREF GAIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 vbp vbpc vbt rovelle_ia

* FILTER AND CLOCK DRIVERS
xphase VDD VSS PD CLK CLKI P1 P2 P1E P2E ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb rovelle_phase_buf
xbiquad VDD VSS OUT_IA OUT VREF ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vbp vbpc rovelle_biquad

* WIRE LOADS
* Written by tools/wire_loads.py from the instances of this subcircuit; do not edit
cw_pd PD VSS 22f
cw_vbp vbp VSS 42f
cw_vbpc vbpc VSS 42f
cw_vbn vbn VSS 12f
cw_vbnc vbnc VSS 12f
cw_vbt vbt VSS 22f
cw_vref_raw vref_raw VSS 22f
cw_vref VREF VSS 44f
cw_inp INP VSS 12f
cw_inn INN VSS 12f
cw_out_ia OUT_IA VSS 22f
cw_gain GAIN VSS 12f
cw_trim4 TRIM4 VSS 12f
cw_trim3 TRIM3 VSS 12f
cw_trim2 TRIM2 VSS 12f
cw_trim1 TRIM1 VSS 12f
cw_trim0 TRIM0 VSS 12f
cw_clk CLK VSS 12f
cw_clki CLKI VSS 12f
cw_p1 P1 VSS 12f
cw_p2 P2 VSS 12f
cw_p1e P1E VSS 12f
cw_p2e P2E VSS 12f
cw_ph1 ph1 VSS 22f
cw_ph1b ph1b VSS 22f
cw_ph2 ph2 VSS 22f
cw_ph2b ph2b VSS 22f
cw_ph1e ph1e VSS 22f
cw_ph1eb ph1eb VSS 22f
cw_ph2e ph2e VSS 22f
cw_ph2eb ph2eb VSS 22f
cw_out OUT VSS 12f
* END OF WIRE LOADS
.ends
