.subckt rovelle_gain_div VDD VSS OUT VREF FB GAIN BALP

* STRING OF SIXTEEN 100 KOHM UNITS
* 1.6 MOhm in all, since a lighter string would cost the ota's second stage 20 dB of gain.
xunit1 VREF tap16 VSS sky130_fd_pr__res_high_po w=0.35 l=99.39 $ 100 kOhm
xunit2 tap16 string2 VSS sky130_fd_pr__res_high_po w=0.35 l=99.39
xunit3 string2 string3 VSS sky130_fd_pr__res_high_po w=0.35 l=99.39
xunit4 string3 tap4 VSS sky130_fd_pr__res_high_po w=0.35 l=99.39
xunit5 tap4 string5 VSS sky130_fd_pr__res_high_po w=0.35 l=99.39
xunit6 string5 string6 VSS sky130_fd_pr__res_high_po w=0.35 l=99.39
xunit7 string6 string7 VSS sky130_fd_pr__res_high_po w=0.35 l=99.39
xunit8 string7 string8 VSS sky130_fd_pr__res_high_po w=0.35 l=99.39
xunit9 string8 string9 VSS sky130_fd_pr__res_high_po w=0.35 l=99.39
xunit10 string9 string10 VSS sky130_fd_pr__res_high_po w=0.35 l=99.39
xunit11 string10 string11 VSS sky130_fd_pr__res_high_po w=0.35 l=99.39
xunit12 string11 string12 VSS sky130_fd_pr__res_high_po w=0.35 l=99.39
xunit13 string12 string13 VSS sky130_fd_pr__res_high_po w=0.35 l=99.39
xunit14 string13 string14 VSS sky130_fd_pr__res_high_po w=0.35 l=99.39
xunit15 string14 string15 VSS sky130_fd_pr__res_high_po w=0.35 l=99.39
xunit16 string15 OUT VSS sky130_fd_pr__res_high_po w=0.35 l=99.39

* GAIN INVERTER
xinv_p gain_b GAIN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static input
xinv_n gain_b GAIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TAP SELECT
* GAIN low takes the quarter tap (40 dB), GAIN high the sixteenth (52 dB). FB drives only a gate.
xsel4_n FB gain_b tap4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 5 kOhm on, with its pfet, at ss 0C
xsel4_p FB GAIN tap4 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel16_n FB GAIN tap16 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel16_p FB gain_b tap16 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BALANCING LOOP COMPENSATION
* Miller capacitor from OUT to the ota's inverting input. The loop then crosses over at 2/(2 pi N R2_eff C),
* 14 kHz in the 52 dB range, whatever the ota's own bandwidth.
xmiller OUT BALP sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.48 pF

* WIRE LOADS
* Written by tools/wire_loads.py from the instances of this subcircuit; do not edit
cw_vref VREF VSS 3f
cw_tap16 tap16 VSS 6f
cw_string2 string2 VSS 4f
cw_string3 string3 VSS 4f
cw_tap4 tap4 VSS 6f
cw_string5 string5 VSS 4f
cw_string6 string6 VSS 4f
cw_string7 string7 VSS 4f
cw_string8 string8 VSS 4f
cw_string9 string9 VSS 4f
cw_string10 string10 VSS 4f
cw_string11 string11 VSS 4f
cw_string12 string12 VSS 4f
cw_string13 string13 VSS 4f
cw_string14 string14 VSS 4f
cw_string15 string15 VSS 4f
cw_out OUT VSS 4f
cw_gain_b gain_b VSS 6f
cw_gain GAIN VSS 6f
cw_fb FB VSS 6f
cw_balp BALP VSS 3f
* END OF WIRE LOADS
.ends rovelle_gain_div
