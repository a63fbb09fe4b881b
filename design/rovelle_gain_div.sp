.subckt rovelle_gain_div VDD VSS OUT VREF FB GAIN BALP

* STRING OF SIXTEEN 100 KOHM UNITS
* 1.6 MOhm in all, since a lighter string would cost the ota's second stage 20 dB of gain. Each unit is two
* straight halves 0.36 wide, so that every unit ends on the same side of the array.
xunit1_a VREF unit1_mid VSS sky130_fd_pr__res_high_po w=0.36 l=50.85 $ 99.9 kOhm a unit at tt, as one w=0.35 l=99.39 read
xunit1_b unit1_mid tap16 VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit2_a tap16 unit2_mid VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit2_b unit2_mid string2 VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit3_a string2 unit3_mid VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit3_b unit3_mid string3 VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit4_a string3 unit4_mid VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit4_b unit4_mid tap4 VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit5_a tap4 unit5_mid VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit5_b unit5_mid string5 VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit6_a string5 unit6_mid VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit6_b unit6_mid string6 VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit7_a string6 unit7_mid VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit7_b unit7_mid string7 VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit8_a string7 unit8_mid VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit8_b unit8_mid string8 VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit9_a string8 unit9_mid VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit9_b unit9_mid string9 VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit10_a string9 unit10_mid VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit10_b unit10_mid string10 VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit11_a string10 unit11_mid VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit11_b unit11_mid string11 VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit12_a string11 unit12_mid VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit12_b unit12_mid string12 VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit13_a string12 unit13_mid VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit13_b unit13_mid string13 VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit14_a string13 unit14_mid VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit14_b unit14_mid string14 VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit15_a string14 unit15_mid VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit15_b unit15_mid string15 VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit16_a string15 unit16_mid VSS sky130_fd_pr__res_high_po w=0.36 l=50.85
xunit16_b unit16_mid OUT VSS sky130_fd_pr__res_high_po w=0.36 l=50.85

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
xmiller BALP OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.48 pF, bottom plate on the driven OUT
.ends rovelle_gain_div
