.subckt rovelle_sample VDD VSS IN OUT BIAS SPARE

* STAGE
xdrive mid IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload mid mid VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode
xout OUT mid VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NEXT BLOCK
xnext VDD VSS OUT
+ BIAS rovelle_stage
.ends rovelle_sample
