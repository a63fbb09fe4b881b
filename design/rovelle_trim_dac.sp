.subckt rovelle_trim_dac VDD VSS BALP BALN VBT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* BIT 0 SOURCES
* L=8.8 rather than the reference's 8 gives 12.7 nA, so that I_u x R1_eff is 0.40 mV with R1_eff of 31.5 kOhm.
xunit1 group0 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gm/ID 15.5 at 0.025 uA/um, tt 27C

* BIT 1 SOURCES
xunit2 group1 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit3 group1 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT 2 SOURCES
xunit4 group2 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit5 group2 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit6 group2 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit7 group2 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT 3 SOURCES
xunit8 group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit9 group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit10 group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit11 group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit12 group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit13 group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit14 group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit15 group3 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT 4 SOURCES
xunit16 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit17 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit18 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit19 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit20 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit21 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit22 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit23 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit24 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit25 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit26 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit27 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit28 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit29 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit30 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit31 group4 VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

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

* WIRE LOADS
* Written by tools/wire_loads.py from the instances of this subcircuit; do not edit
cw_group0 group0 VSS 5f
cw_vbt VBT VSS 33f
cw_group1 group1 VSS 6f
cw_group2 group2 VSS 8f
cw_group3 group3 VSS 12f
cw_group4 group4 VSS 20f
cw_trim0_b trim0_b VSS 5f
cw_trim0 TRIM0 VSS 5f
cw_trim1_b trim1_b VSS 5f
cw_trim1 TRIM1 VSS 5f
cw_trim2_b trim2_b VSS 5f
cw_trim2 TRIM2 VSS 5f
cw_trim3_b trim3_b VSS 5f
cw_trim3 TRIM3 VSS 5f
cw_trim4_b trim4_b VSS 5f
cw_trim4 TRIM4 VSS 5f
cw_baln BALN VSS 7f
cw_balp BALP VSS 7f
* END OF WIRE LOADS
.ends rovelle_trim_dac
