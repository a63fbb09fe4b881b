* three fingers of one device, one with drain and source swapped, a dummy, a resistor and a capacitor
.subckt block A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=4.5 pd=20.45 as=2 ps=10 w=20 l=2
X1 B G A VSS sky130_fd_pr__nfet_01v8_lvt ad=3 pd=15 as=4.5 ps=20.45 w=20 l=2
X2 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=4.5 pd=20.45 as=2 ps=10 w=20 l=2
X3 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=0.45 pd=2.45 as=0.45 ps=2.45 w=2 l=2
X4 A A A VSS sky130_fd_pr__nfet_01v8_lvt ad=9 pd=40.9 as=0 ps=0 w=20 l=2
X5 A B VSS sky130_fd_pr__res_high_po w=0.36 l=48.56
Cw0 A B 2.975e-13
.ends block
