.subckt rovelle_trim_dac VDD VSS BALP BALN VBT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* UNIT SOURCES
* Each unit is two fingers of W=0.5 L=16.6 on one drain, 16.6 um2 in all, so that its current mismatch is
* about 2% and the step at mid-scale, where all 31 units change sides, stays within half a step at three
* sigma. They copy the bias's VBT diodes, which have the same fingers at L=16, and L=16.6 sets a step of
* at least 0.40 mV at every corner. Every finger is its own instance, as drawn and as Magic extracts it,
* because the kit scales its corner shifts with each device's area.
* bit 0
xunit1_a group0 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95 $ 13 nA, gm/ID 15.5 at 0.013 uA/um, tt 27C
xunit1_b group0 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
* bit 1
xunit2_a group1 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit2_b group1 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit3_a group1 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit3_b group1 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
* bit 2
xunit4_a group2 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit4_b group2 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit5_a group2 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit5_b group2 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit6_a group2 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit6_b group2 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit7_a group2 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit7_b group2 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
* bit 3
xunit8_a group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit8_b group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit9_a group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit9_b group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit10_a group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit10_b group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit11_a group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit11_b group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit12_a group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit12_b group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit13_a group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit13_b group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit14_a group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit14_b group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit15_a group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit15_b group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
* bit 4
xunit16_a group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit16_b group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit17_a group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit17_b group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit18_a group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit18_b group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit19_a group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit19_b group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit20_a group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit20_b group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit21_a group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit21_b group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit22_a group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit22_b group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit23_a group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit23_b group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit24_a group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit24_b group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit25_a group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit25_b group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit26_a group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit26_b group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit27_a group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit27_b group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit28_a group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit28_b group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit29_a group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit29_b group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit30_a group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit30_b group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit31_a group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit31_b group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
* dummy slot facing bit 0 in the array, drain on VDD
xunit_dummy_a VDD VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95
xunit_dummy_b VDD VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16.6 nf=1 ad=0.1125 as=0.1125 pd=0.95 ps=0.95

* BIT INVERTERS
xinv0_p trim0_b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static input
xinv0_n trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv1_p trim1_b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_n trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2_p trim2_b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_n trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv3_p trim3_b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3_n trim3_b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv4_p trim4_b TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv4_n trim4_b TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STEERING PAIRS
* A set bit sends its group to BALP, which pulls OUT_IA down. The pair's common source rides at the
* conducting switch's |VGS|, near 1.0 V, which leaves the units 0.45 V above vdsat at ss, 1.62 V, 0 C.
xsteer0_n BALN TRIM0 group0 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsteer0_p BALP trim0_b group0 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsteer1_n BALN TRIM1 group1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsteer1_p BALP trim1_b group1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsteer2_n BALN TRIM2 group2 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsteer2_p BALP trim2_b group2 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsteer3_n BALN TRIM3 group3 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsteer3_p BALP trim3_b group3 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsteer4_n BALN TRIM4 group4 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.41 uA/um, gm/ID 15.1 at 0.48 uA/um, tt 27C
xsteer4_p BALP trim4_b group4 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends rovelle_trim_dac
