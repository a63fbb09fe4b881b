.subckt rovelle_ia_core VDD VSS INP INN FB VREF BALP BALN VBP VBPC

* INPUT PAIR TAILS
* Both 5 uA tails feed the centre tap of R1, so their noise is common to M1 and M2 and does not reach
* the balancing nodes. Units are repeated rather than widened, because W=10 does not copy the W=2 unit
* in this kit (it gives 3.2 uA, not 5).
xtail_in1_1 tail_in1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, gm/ID 10.5 at 0.49 uA/um, vdsat 0.16 V, tt 27C
xtail_in1_2 tail_in1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_in1_3 tail_in1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_in1_4 tail_in1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_in1_5 tail_in1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_in1_1 centre VBPC tail_in1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 12.9 at 0.53 uA/um, tt 27C
xcasc_in1_2 centre VBPC tail_in1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_in1_3 centre VBPC tail_in1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_in1_4 centre VBPC tail_in1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_in1_5 centre VBPC tail_in1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_in2_1 tail_in2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_in2_2 tail_in2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_in2_3 tail_in2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_in2_4 tail_in2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_in2_5 tail_in2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_in2_1 centre VBPC tail_in2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_in2_2 centre VBPC tail_in2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_in2_3 centre VBPC tail_in2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_in2_4 centre VBPC tail_in2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_in2_5 centre VBPC tail_in2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* R1
xr1p src_p centre VSS sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 kOhm
xr1n centre src_n VSS sky130_fd_pr__res_high_po w=2 l=29.52

* INPUT PAIR
* Wells tied to the sources, so body effect does not scale R1 and R2 unequally and |VGS| stays near 0.5 V
* at ss, 0 C. 2/gm is 21.5 kOhm, so R1_eff is 31.5 kOhm.
xm1 drain_p INP src_p src_p sky130_fd_pr__pfet_01v8_lvt W=400 L=2 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ gm/ID 18.1 at 0.0125 uA/um, tt 27C
xm2 drain_n INN src_n src_n sky130_fd_pr__pfet_01v8_lvt W=400 L=2 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18

* INPUT CASCODES
* Gate on the same input at ten times the W/L, so V_SG is about 0.12 V smaller. The input device's drain
* then follows the input, and its V_SD no longer depends on BALP and BALN, which the ota's offset holds apart.
* L=1 holds a quarter of the gate area of L=2. Worst CMRR of ten samples at tt went from 99.7 to 95.2 dB
* (93.7 at L=0.5).
xm1c_1 BALP INP drain_p drain_p sky130_fd_pr__pfet_01v8_lvt W=500 L=1 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08 $ 0.0025 uA/um, ten times the W/L of M1
xm1c_2 BALP INP drain_p drain_p sky130_fd_pr__pfet_01v8_lvt W=500 L=1 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08
xm1c_3 BALP INP drain_p drain_p sky130_fd_pr__pfet_01v8_lvt W=500 L=1 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08
xm1c_4 BALP INP drain_p drain_p sky130_fd_pr__pfet_01v8_lvt W=500 L=1 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08
xm2c_1 BALN INN drain_n drain_n sky130_fd_pr__pfet_01v8_lvt W=500 L=1 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08
xm2c_2 BALN INN drain_n drain_n sky130_fd_pr__pfet_01v8_lvt W=500 L=1 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08
xm2c_3 BALN INN drain_n drain_n sky130_fd_pr__pfet_01v8_lvt W=500 L=1 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08
xm2c_4 BALN INN drain_n drain_n sky130_fd_pr__pfet_01v8_lvt W=500 L=1 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08

* FEEDBACK PAIR TAILS
* 1 uA each, from four strings of four units in series. Their noise reaches the input as i x R1_eff/2, and
* the stack has a quarter of one unit's flicker current at the same headroom.
xtail_fb1a_1 stack_fb1a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as one L=8 device, gm/ID 10.4 at 0.12 uA/um, tt 27C
xtail_fb1a_2 stack_fb1a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb1a_3 stack_fb1a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb1a_4 stack_fb1a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb1b_1 stack_fb1b VBP stack_fb1a VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb1b_2 stack_fb1b VBP stack_fb1a VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb1b_3 stack_fb1b VBP stack_fb1a VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb1b_4 stack_fb1b VBP stack_fb1a VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb1c_1 stack_fb1c VBP stack_fb1b VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb1c_2 stack_fb1c VBP stack_fb1b VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb1c_3 stack_fb1c VBP stack_fb1b VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb1c_4 stack_fb1c VBP stack_fb1b VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb1d_1 tail_fb1 VBP stack_fb1c VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb1d_2 tail_fb1 VBP stack_fb1c VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb1d_3 tail_fb1 VBP stack_fb1c VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb1d_4 tail_fb1 VBP stack_fb1c VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_fb1 src_fb VBPC tail_fb1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb2a_1 stack_fb2a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb2a_2 stack_fb2a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb2a_3 stack_fb2a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb2a_4 stack_fb2a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb2b_1 stack_fb2b VBP stack_fb2a VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb2b_2 stack_fb2b VBP stack_fb2a VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb2b_3 stack_fb2b VBP stack_fb2a VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb2b_4 stack_fb2b VBP stack_fb2a VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb2c_1 stack_fb2c VBP stack_fb2b VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb2c_2 stack_fb2c VBP stack_fb2b VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb2c_3 stack_fb2c VBP stack_fb2b VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb2c_4 stack_fb2c VBP stack_fb2b VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb2d_1 tail_fb2 VBP stack_fb2c VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb2d_2 tail_fb2 VBP stack_fb2c VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb2d_3 tail_fb2 VBP stack_fb2c VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_fb2d_4 tail_fb2 VBP stack_fb2c VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_fb2 src_ref VBPC tail_fb2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* R2
xr2 src_fb src_ref VSS sky130_fd_pr__res_high_po w=0.35 l=670.8 $ 668 kOhm, G_core 25.0 at tt

* FEEDBACK PAIR
* L=4, because gds/gm of this pair scales R2 and at L=1 it moved G_core by 0.4 dB at ff, 70 C.
xm3 BALN FB src_fb src_fb sky130_fd_pr__pfet_01v8_lvt W=100 L=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ gm/ID 17.7 at 0.0095 uA/um, tt 27C
xm4 BALP VREF src_ref src_ref sky130_fd_pr__pfet_01v8_lvt W=100 L=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* BALANCING SINKS
* Fingers of W=20, in the same model bin (7 um and up) as the single device they replace. VGS and R_S are as low as gm x R_S of 4
* allows (4.3 at tt, 4.1 at ff, 70 C), and what they give up goes to the input cascode, which then keeps
* 0.42 V from src_p to BALP at ff, 1.98 V, 70 C. BALP and BALN sit at 0.52 V at ss, 1.62 V, 0 C.
xm5 BALN BALN sink_n VSS sky130_fd_pr__nfet_01v8_lvt W=2560 L=2 nf=128 ad=371.2 as=377 pd=2597.12 ps=2637.7 $ gm/ID 29 at 0.0028 uA/um, VGS 0.33 V, tt 27C
xm6 BALP BALN sink_p VSS sky130_fd_pr__nfet_01v8_lvt W=2560 L=2 nf=128 ad=371.2 as=377 pd=2597.12 ps=2637.7
xrs5 sink_n VSS VSS sky130_fd_pr__res_high_po w=1 l=72.86 $ R_S, 20.5 kOhm
xrs6 sink_p VSS VSS sky130_fd_pr__res_high_po w=1 l=72.86

* R_AB
* 2 MOhm keeps the ota's own noise below 0.3 uVrms at the input, since the loop bandwidth is set by the
* Miller capacitor in the gain divider and not by this resistor.
xrab BALP BALN VSS sky130_fd_pr__res_high_po w=0.35 l=2006.12
.ends rovelle_ia_core
