.subckt rovelle_ota VDD VSS INP INN OUT VBP VBPC

* TAIL
* One device at VBP without a cascode, because a cascode does not fit above a 0.8 V input at ss, 1.62 V, 0 C.
xtail tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA unit, vdsat 0.155 V at 0.48 uA/um, ss 0C

* INPUT PAIR
* Two fingers each, drawn ABBA. W/L of 2.5 rather than 10 raises |VGS| by about 60 mV, which keeps the pair
* 0.27 V from its drains at process fs, 1.98 V, 70 C, and the tail keeps 0.48 V at ss, 1.62 V, 0 C. L=4
* rather than 2 halves the pair's output conductance there, which had set the first stage's gain.
xinp first INP tail tail sky130_fd_pr__pfet_01v8_lvt W=10 L=4 nf=2 ad=1.45 as=2.2 pd=5.58 ps=10.16 $ 0.05 uA/um, vdsat 0.13 V at fs, 1.98 V, 70 C
xinn mirror INN tail tail sky130_fd_pr__pfet_01v8_lvt W=10 L=4 nf=2 ad=1.45 as=2.2 pd=5.58 ps=10.16

* MIRROR LOAD
* Low-threshold, so that the first stage's output sits 0.1 V lower and the pair's drains follow it.
* Long and wide because its flicker noise, not the pair's, sets the ota's in-band noise.
xload_diode mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 nf=2 ad=0.58 as=0.9 pd=2.58 ps=4.58 $ two fingers of 2, drawn ABBA with xload
xload first mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 nf=2 ad=0.58 as=0.9 pd=2.58 ps=4.58

* SECOND STAGE
* Eight fingers at the load's current density, so the 4 uA of the source flows at the load's VGS. L=4 halves
* the output conductance of L=2, which set the second stage's gain.
xdrive OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=8 ad=2.32 as=2.74 pd=10.32 ps=12.6 $ gm/ID 16.3 at 0.25 uA/um, tt 27C
xsource_unit source_mid VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.58 pd=5.16 ps=7.3 $ 4 uA, four fingers of the tail unit beside it
xsource OUT VBPC source_mid VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.58 pd=5.16 ps=7.3 $ gm/ID 12.9 at 0.53 uA/um, tt 27C

* COMPENSATION
* The nulling resistor in two straight segments, 0.36 wide; 45.7 kOhm at tt as one w=0.35 l=45 read.
xnull_1 first null_mid VSS sky130_fd_pr__res_high_po w=0.36 l=22.76 $ zero in the left half-plane near 4 MHz
xnull_2 null_mid zero VSS sky130_fd_pr__res_high_po w=0.36 l=22.76
xmiller zero OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF
.ends rovelle_ota
