.subckt rovelle_trim_dac VDD VSS BALP BALN VBT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* UNIT SOURCES
* Each unit is two fingers of W=0.5 L=17 on one drain, 17 um2 in all, so that its current mismatch is
* about 2% and the step at mid-scale, where all 31 units change sides, stays within half a step at three
* sigma. They copy the bias's VBT diodes, which have the same fingers at L=16, and L=17 sets a step of
* at least 0.40 mV at every corner.
* Units are repeated, so that each has its own mismatch draw.
* bit 0
xunit1 group0 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 $ 13 nA, gm/ID 15.5 at 0.013 uA/um, tt 27C
* bit 1
xunit2 group1 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit3 group1 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
* bit 2
xunit4 group2 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit5 group2 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit6 group2 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit7 group2 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
* bit 3
xunit8 group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit9 group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit10 group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit11 group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit12 group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit13 group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit14 group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit15 group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
* bit 4
xunit16 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit17 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit18 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit19 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit20 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit21 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit22 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit23 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit24 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit25 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit26 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit27 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit28 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit29 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit30 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xunit31 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
* dummy slot facing bit 0 in the array, drain on VDD
xunit_dummy VDD VBT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=17 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16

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
