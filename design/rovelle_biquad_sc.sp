.subckt rovelle_biquad_sc VDD VSS IN INT1 OUT VREF SUM1 SUM2 PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB
* The biquad's capacitors and switches, drawn as one leaf; rovelle_biquad joins them to its two integrators.
* SUM1 and SUM2 are the integrators' inverting inputs, INT1 and OUT their outputs.

* The unit is 100 fF. With every switched capacitor one unit, the integrating capacitors give
* omega_0 T = 0.0628 and Q = 0.707, and the damping equals the coupling so that INT1 swings like OUT.

* FIRST INTEGRATING CAPACITOR
xhold1_1 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_2 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_3 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_4 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_5 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_6 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_7 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_8 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_9 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_10 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_11 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_12 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_13 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_14 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_15 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_16 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_17 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_18 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_19 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_20 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_21 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_22 SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold1_frac SUM1 INT1 sky130_fd_pr__cap_mim_m3_1 w=4.93 l=4.93 $ 0.515 unit

* SECOND INTEGRATING CAPACITOR
xhold2_1 SUM2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_2 SUM2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_3 SUM2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_4 SUM2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_5 SUM2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_6 SUM2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_7 SUM2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_8 SUM2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_9 SUM2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_10 SUM2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xhold2_frac SUM2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.02 l=6.02 $ 0.761 unit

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
xtop1_sum_n top1 PH2E SUM1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop1_sum_p top1 PH2EB SUM1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop2_ref_n top2 PH1E VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop2_ref_p top2 PH1EB VREF VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop2_sum_n top2 PH2E SUM2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop2_sum_p top2 PH2EB SUM2 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOTTOM-PLATE SWITCHES
xinput_in_n in_bottom PH1 IN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput_in_p in_bottom PH1B IN VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput_ref_n in_bottom PH2 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput_ref_p in_bottom PH2B VREF VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeedback_ref_n feedback_bottom PH1 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeedback_ref_p feedback_bottom PH1B VREF VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeedback_out_n feedback_bottom PH2 OUT VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeedback_out_p feedback_bottom PH2B OUT VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcouple_int_n couple_bottom PH1 INT1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcouple_int_p couple_bottom PH1B INT1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcouple_ref_n couple_bottom PH2 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcouple_ref_p couple_bottom PH2B VREF VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdamp_ref_n damp_bottom PH1 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdamp_ref_p damp_bottom PH1B VREF VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdamp_out_n damp_bottom PH2 OUT VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdamp_out_p damp_bottom PH2B OUT VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rovelle_biquad_sc
