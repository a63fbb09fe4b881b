* Low-pass biquad with shared top-plate switches after "Front-End Amplifier of Low-Noise and Tunable BW/Gain
* for Portable Biomedical Signal Acquisition", section III.B, in the Fleischer-Laker low-Q form.
.subckt rovelle_biquad VDD VSS IN OUT VREF PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB VBP VBPC

* INTEGRATORS
xota1 VDD VSS VREF sum1 int1 VBP VBPC rovelle_ota
xota2 VDD VSS VREF sum2 OUT VBP VBPC rovelle_ota

* The unit is 100 fF. With every switched capacitor one unit, the integrating capacitors give
* omega_0 T = 0.0628 and Q = 0.707, and the damping equals the coupling so that int1 swings like OUT.

* FIRST INTEGRATING CAPACITOR
xhold1_1 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_2 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_3 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_4 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_5 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_6 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_7 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_8 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_9 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_10 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_11 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_12 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_13 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_14 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_15 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_16 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_17 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_18 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_19 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_20 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_21 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_22 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_frac sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=4.93 l=4.93 $ 0.515 unit

* SECOND INTEGRATING CAPACITOR
xhold2_1 sum2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_2 sum2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_3 sum2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_4 sum2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_5 sum2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_6 sum2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_7 sum2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_8 sum2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_9 sum2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_10 sum2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_frac sum2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.02 l=6.02 $ 0.761 unit

* SWITCHED CAPACITORS
* Top plates (c0) face the summing nodes, bottom plates (c1) the driven side.
xinput top1 in_bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xfeedback top1 feedback_bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcouple top2 couple_bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdamp top2 damp_bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* TOP-PLATE SWITCHES ON THE EARLY PHASES
* Every switch is an lvt transmission gate. With standard devices the gate has 200 kOhm near 0.9 V
* at ss, 1.62 V, 0 C, while the lvt pair stays under 20 kOhm from 0 to 1.6 V.
xtop1_ref_n top1 PH1E VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop1_ref_p top1 PH1EB VREF VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop1_sum_n top1 PH2E sum1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop1_sum_p top1 PH2EB sum1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop2_ref_n top2 PH1E VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop2_ref_p top2 PH1EB VREF VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop2_sum_n top2 PH2E sum2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop2_sum_p top2 PH2EB sum2 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOTTOM-PLATE SWITCHES
xinput_in_n in_bottom PH1 IN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput_in_p in_bottom PH1B IN VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput_ref_n in_bottom PH2 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput_ref_p in_bottom PH2B VREF VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeedback_ref_n feedback_bottom PH1 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeedback_ref_p feedback_bottom PH1B VREF VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeedback_out_n feedback_bottom PH2 OUT VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeedback_out_p feedback_bottom PH2B OUT VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcouple_int_n couple_bottom PH1 int1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcouple_int_p couple_bottom PH1B int1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcouple_ref_n couple_bottom PH2 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcouple_ref_p couple_bottom PH2B VREF VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdamp_ref_n damp_bottom PH1 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdamp_ref_p damp_bottom PH1B VREF VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdamp_out_n damp_bottom PH2 OUT VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdamp_out_p damp_bottom PH2B OUT VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
* Written by tools/wire_loads.py from the instances of this subcircuit; do not edit
cw_vref VREF VSS 34f
cw_sum1 sum1 VSS 37f
cw_int1 int1 VSS 37f
cw_vbp VBP VSS 22f
cw_vbpc VBPC VSS 22f
cw_sum2 sum2 VSS 25f
cw_out OUT VSS 27f
cw_top1 top1 VSS 8f
cw_in_bottom in_bottom VSS 7f
cw_feedback_bottom feedback_bottom VSS 7f
cw_top2 top2 VSS 8f
cw_couple_bottom couple_bottom VSS 7f
cw_damp_bottom damp_bottom VSS 7f
cw_ph1e PH1E VSS 4f
cw_ph1eb PH1EB VSS 4f
cw_ph2e PH2E VSS 4f
cw_ph2eb PH2EB VSS 4f
cw_ph1 PH1 VSS 6f
cw_in IN VSS 4f
cw_ph1b PH1B VSS 6f
cw_ph2 PH2 VSS 6f
cw_ph2b PH2B VSS 6f
* END OF WIRE LOADS
.ends rovelle_biquad
