.subckt rovelle_ia_core VDD VSS INP INN
xtail_in1_1 tail_in1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xtail_in2_1 tail_in2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xr1p src_p tail_in1 VSS sky130_fd_pr__res_high_po w=2 l=29.52
xr1n tail_in2 src_n VSS sky130_fd_pr__res_high_po w=2 l=29.52
xm1 drain_p INP src_p src_p sky130_fd_pr__pfet_01v8_lvt W=400 L=2 nf=40 ad=90 as=90 pd=418 ps=418 $ unit
xm2 drain_n INN src_n src_n sky130_fd_pr__pfet_01v8_lvt W=400 L=2 nf=40 ad=90 as=90 pd=418 ps=418
xr2_1 drain_p r2_1 VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
xr2_2 r2_1 drain_n VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
.ends rovelle_ia_core
