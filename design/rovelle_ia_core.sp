.subckt rovelle_ia_core VDD VSS INP INN FB VREF BALP BALN VBP VBPC

* INPUT PAIR TAILS
* Both 10 uA tails feed the centre tap of R1, so their noise is common to M1 and M2 and does not reach
* the balancing nodes. Units are repeated rather than widened, because W=10 does not copy the W=2 unit
* in this kit (it gives 3.2 uA, not 5). At 10 uA, 2/gm of the pair is under half of R1_eff, so a 1% shift
* of the bias current moves the gain by 0.018 dB, where 5 uA tails moved it by 0.04 dB.
xtail_in1_1 tail_in1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45 $ unit, gm/ID 10.5 at 0.49 uA/um, vdsat 0.16 V, tt 27C
xtail_in1_2 tail_in1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in1_3 tail_in1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in1_4 tail_in1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in1_5 tail_in1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in1_6 tail_in1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in1_7 tail_in1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in1_8 tail_in1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in1_9 tail_in1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in1_10 tail_in1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in1_1 centre VBPC tail_in1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45 $ gm/ID 12.9 at 0.53 uA/um, tt 27C
xcasc_in1_2 centre VBPC tail_in1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in1_3 centre VBPC tail_in1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in1_4 centre VBPC tail_in1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in1_5 centre VBPC tail_in1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in1_6 centre VBPC tail_in1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in1_7 centre VBPC tail_in1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in1_8 centre VBPC tail_in1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in1_9 centre VBPC tail_in1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in1_10 centre VBPC tail_in1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in2_1 tail_in2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in2_2 tail_in2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in2_3 tail_in2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in2_4 tail_in2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in2_5 tail_in2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in2_6 tail_in2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in2_7 tail_in2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in2_8 tail_in2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in2_9 tail_in2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in2_10 tail_in2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in2_1 centre VBPC tail_in2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in2_2 centre VBPC tail_in2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in2_3 centre VBPC tail_in2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in2_4 centre VBPC tail_in2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in2_5 centre VBPC tail_in2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in2_6 centre VBPC tail_in2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in2_7 centre VBPC tail_in2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in2_8 centre VBPC tail_in2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in2_9 centre VBPC tail_in2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_in2_10 centre VBPC tail_in2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45

* R1
* Each half in two series segments, drawn ABBA; 6.21 kOhm at tt. Its 62 mV drop at 10 uA is what the tail
* cascode can give up at ss, 1.62 V, 0 C, and it turns the tails' mismatch into offset, so it is no larger.
xr1p_1 src_p r1p_1 VSS sky130_fd_pr__res_high_po w=2 l=17.9
xr1p_2 r1p_1 centre VSS sky130_fd_pr__res_high_po w=2 l=17.9
xr1n_1 centre r1n_1 VSS sky130_fd_pr__res_high_po w=2 l=17.9
xr1n_2 r1n_1 src_n VSS sky130_fd_pr__res_high_po w=2 l=17.9

* INPUT PAIR
* Wells tied to the sources, so body effect does not scale R1 and R2 unequally and |VGS| stays near 0.5 V
* at ss, 0 C. 2/gm is 11.4 kOhm, so R1_eff is 23.8 kOhm.
xm1 drain_p INP src_p src_p sky130_fd_pr__pfet_01v8_lvt W=400 L=2 nf=40 ad=90 as=90 pd=418 ps=418 $ gm/ID 17.5 at 0.025 uA/um, tt 27C
xm2 drain_n INN src_n src_n sky130_fd_pr__pfet_01v8_lvt W=400 L=2 nf=40 ad=90 as=90 pd=418 ps=418

* INPUT CASCODES
* Gate on the same input at ten times the W/L, so V_SG is about 0.12 V smaller. The input device's drain
* then follows the input, and its V_SD no longer depends on BALP and BALN, which the ota's offset holds apart.
* L=1 holds a quarter of the gate area of L=2. Worst CMRR of ten samples at tt went from 99.7 to 95.2 dB
* (93.7 at L=0.5).
xm1c_1 BALP INP drain_p drain_p sky130_fd_pr__pfet_01v8_lvt W=500 L=1 nf=50 ad=112.5 as=112.5 pd=522.5 ps=522.5 $ 0.005 uA/um, ten times the W/L of M1
xm1c_2 BALP INP drain_p drain_p sky130_fd_pr__pfet_01v8_lvt W=500 L=1 nf=50 ad=112.5 as=112.5 pd=522.5 ps=522.5
xm1c_3 BALP INP drain_p drain_p sky130_fd_pr__pfet_01v8_lvt W=500 L=1 nf=50 ad=112.5 as=112.5 pd=522.5 ps=522.5
xm1c_4 BALP INP drain_p drain_p sky130_fd_pr__pfet_01v8_lvt W=500 L=1 nf=50 ad=112.5 as=112.5 pd=522.5 ps=522.5
xm2c_1 BALN INN drain_n drain_n sky130_fd_pr__pfet_01v8_lvt W=500 L=1 nf=50 ad=112.5 as=112.5 pd=522.5 ps=522.5
xm2c_2 BALN INN drain_n drain_n sky130_fd_pr__pfet_01v8_lvt W=500 L=1 nf=50 ad=112.5 as=112.5 pd=522.5 ps=522.5
xm2c_3 BALN INN drain_n drain_n sky130_fd_pr__pfet_01v8_lvt W=500 L=1 nf=50 ad=112.5 as=112.5 pd=522.5 ps=522.5
xm2c_4 BALN INN drain_n drain_n sky130_fd_pr__pfet_01v8_lvt W=500 L=1 nf=50 ad=112.5 as=112.5 pd=522.5 ps=522.5

* FEEDBACK PAIR TAILS
* 1 uA each, from four strings of four units in series. Their noise reaches the input as i x R1_eff/2, and
* the stack has a quarter of one unit's flicker current at the same headroom.
xtail_fb1a_1 stack_fb1a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45 $ as one L=8 device, gm/ID 10.4 at 0.12 uA/um, tt 27C
xtail_fb1a_2 stack_fb1a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb1a_3 stack_fb1a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb1a_4 stack_fb1a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb1b_1 stack_fb1b VBP stack_fb1a VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb1b_2 stack_fb1b VBP stack_fb1a VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb1b_3 stack_fb1b VBP stack_fb1a VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb1b_4 stack_fb1b VBP stack_fb1a VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb1c_1 stack_fb1c VBP stack_fb1b VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb1c_2 stack_fb1c VBP stack_fb1b VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb1c_3 stack_fb1c VBP stack_fb1b VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb1c_4 stack_fb1c VBP stack_fb1b VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb1d_1 tail_fb1 VBP stack_fb1c VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb1d_2 tail_fb1 VBP stack_fb1c VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb1d_3 tail_fb1 VBP stack_fb1c VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb1d_4 tail_fb1 VBP stack_fb1c VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_fb1 src_fb VBPC tail_fb1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb2a_1 stack_fb2a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb2a_2 stack_fb2a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb2a_3 stack_fb2a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb2a_4 stack_fb2a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb2b_1 stack_fb2b VBP stack_fb2a VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb2b_2 stack_fb2b VBP stack_fb2a VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb2b_3 stack_fb2b VBP stack_fb2a VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb2b_4 stack_fb2b VBP stack_fb2a VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb2c_1 stack_fb2c VBP stack_fb2b VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb2c_2 stack_fb2c VBP stack_fb2b VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb2c_3 stack_fb2c VBP stack_fb2b VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb2c_4 stack_fb2c VBP stack_fb2b VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb2d_1 tail_fb2 VBP stack_fb2c VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb2d_2 tail_fb2 VBP stack_fb2c VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb2d_3 tail_fb2 VBP stack_fb2c VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_fb2d_4 tail_fb2 VBP stack_fb2c VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xcasc_fb2 src_ref VBPC tail_fb2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45

* R2
* Ten straight segments, 477 kOhm at tt together; G_core 25.1 at tt.
* Drawn 0.36 wide, because Magic extracts a 0.35 um one as res_high_po_0p35, whose model makes no noise
* in .noise.
xr2_1 src_fb r2_1 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xr2_2 r2_1 r2_2 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xr2_3 r2_2 r2_3 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xr2_4 r2_3 r2_4 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xr2_5 r2_4 r2_5 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xr2_6 r2_5 r2_6 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xr2_7 r2_6 r2_7 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xr2_8 r2_7 r2_8 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xr2_9 r2_8 r2_9 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xr2_10 r2_9 src_ref VSS sky130_fd_pr__res_high_po w=0.36 l=48.56

* FEEDBACK PAIR
* L=4, because gds/gm of this pair scales R2 and at L=1 it moved G_core by 0.4 dB at ff, 70 C.
xm3 BALN FB src_fb src_fb sky130_fd_pr__pfet_01v8_lvt W=100 L=4 nf=10 ad=22.5 as=22.5 pd=104.5 ps=104.5 $ gm/ID 17.7 at 0.0095 uA/um, tt 27C
xm4 BALP VREF src_ref src_ref sky130_fd_pr__pfet_01v8_lvt W=100 L=4 nf=10 ad=22.5 as=22.5 pd=104.5 ps=104.5

* BALANCING SINKS
* Fingers of W=20, in the same model bin (7 um and up) as the single device they replace. VGS and R_S are as low as gm x R_S of 4
* allows (3.9 at tt, 3.8 at ff, 70 C), and what they give up goes to the input cascode, which then keeps
* 0.45 V from src_p to BALP at ff, 1.98 V, 70 C. BALP and BALN sit at 0.51 V at ss, 1.62 V, 0 C.
xm5 BALN BALN sink_n VSS sky130_fd_pr__nfet_01v8_lvt W=2560 L=2 nf=128 ad=576 as=576 pd=2617.6 ps=2617.6 $ gm/ID 28.6 at 0.0044 uA/um, VGS 0.34 V, tt 27C
xm6 BALP BALN sink_p VSS sky130_fd_pr__nfet_01v8_lvt W=2560 L=2 nf=128 ad=576 as=576 pd=2617.6 ps=2617.6
* R_S in two series segments each, drawn ABBA; 12.2 kOhm at tt, half of what 5 uA tails needed, so BALP and
* BALN keep their level at twice the current.
xrs5_1 sink_n rs5_1 VSS sky130_fd_pr__res_high_po w=1 l=17.6
xrs5_2 rs5_1 VSS VSS sky130_fd_pr__res_high_po w=1 l=17.6
xrs6_1 sink_p rs6_1 VSS sky130_fd_pr__res_high_po w=1 l=17.6
xrs6_2 rs6_1 VSS VSS sky130_fd_pr__res_high_po w=1 l=17.6

* R_AB
* 2 MOhm keeps the ota's own noise below 0.3 uVrms at the input, since the loop bandwidth is set by the
* Miller capacitor in the gain divider and not by this resistor.
* 42 segments equal to those of R2, 2.0 MOhm at tt.
xrab_1 BALP rab_1 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_2 rab_1 rab_2 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_3 rab_2 rab_3 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_4 rab_3 rab_4 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_5 rab_4 rab_5 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_6 rab_5 rab_6 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_7 rab_6 rab_7 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_8 rab_7 rab_8 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_9 rab_8 rab_9 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_10 rab_9 rab_10 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_11 rab_10 rab_11 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_12 rab_11 rab_12 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_13 rab_12 rab_13 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_14 rab_13 rab_14 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_15 rab_14 rab_15 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_16 rab_15 rab_16 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_17 rab_16 rab_17 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_18 rab_17 rab_18 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_19 rab_18 rab_19 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_20 rab_19 rab_20 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_21 rab_20 rab_21 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_22 rab_21 rab_22 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_23 rab_22 rab_23 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_24 rab_23 rab_24 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_25 rab_24 rab_25 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_26 rab_25 rab_26 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_27 rab_26 rab_27 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_28 rab_27 rab_28 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_29 rab_28 rab_29 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_30 rab_29 rab_30 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_31 rab_30 rab_31 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_32 rab_31 rab_32 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_33 rab_32 rab_33 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_34 rab_33 rab_34 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_35 rab_34 rab_35 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_36 rab_35 rab_36 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_37 rab_36 rab_37 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_38 rab_37 rab_38 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_39 rab_38 rab_39 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_40 rab_39 rab_40 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_41 rab_40 rab_41 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xrab_42 rab_41 BALN VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
.ends rovelle_ia_core
