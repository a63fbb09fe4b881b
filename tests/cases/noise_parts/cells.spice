* rovelle_ia_core, extracted by Magic
.subckt rovelle_ia_core VDD VSS INP INN
X0 net_36_8_371_38 VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=0.45 pd=2.45 as=0.45 ps=2.45 w=2 l=2
X1 drain_p INP src_p src_p sky130_fd_pr__pfet_01v8_lvt ad=4.5 pd=20.9 as=4.5 ps=20.9 w=10 l=2
X2 src_p src_p src_p src_p sky130_fd_pr__pfet_01v8_lvt ad=4.5 pd=20.9 as=4.5 ps=20.9 w=10 l=2
X3 src_n INN drain_n src_n sky130_fd_pr__pfet_01v8_lvt ad=4.5 pd=20.9 as=4.5 ps=20.9 w=10 l=2
X4 net_112_23_125_4 drain_p VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
X5 drain_n net_112_23_125_4 VSS sky130_fd_pr__res_high_po w=0.36
+ l=48.56
X6 src_p net_36_8_371_38 VSS sky130_fd_pr__res_high_po w=2 l=29.52
.ends rovelle_ia_core
.subckt rovelle_other A B
X0 A B A A sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends rovelle_other
