.subckt rovelle_ota VDD VSS INP INN OUT VBP VBPC

* TAIL
* One device at VBP without a cascode, because a cascode does not fit above a 0.8 V input at ss, 1.62 V, 0 C.
xtail tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA unit, vdsat 0.155 V at 0.48 uA/um, ss 0C

* INPUT PAIR
xinp first INP tail tail sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 18.0 at 0.025 uA/um, gm/gds 112, ss 0C
xinn mirror INN tail tail sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ |VGS| 0.54 V there

* MIRROR LOAD
* Long and wide because its flicker noise, not the pair's, sets the ota's in-band noise.
xload_diode mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 16.6 at 0.13 uA/um, VGS 0.62 V, tt 27C
xload first mirror VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SECOND STAGE
* Copies (m) of the unit devices keep the model bin of the bias unit, so the 4 uA ratio holds.
xdrive OUT first VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 16.9 at 0.51 uA/um, VGS 0.64 V, tt 27C
xsource_unit source_mid VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA, vdsat 0.16 V at 0.49 uA/um, tt 27C
xsource OUT VBPC source_mid VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 12.9 at 0.53 uA/um, tt 27C

* COMPENSATION
xnull first zero VSS sky130_fd_pr__res_high_po w=0.35 l=45 $ 43 kOhm, zero in the left half-plane near 4 MHz
xmiller zero OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.47 pF

* WIRE LOADS
* Written by tools/wire_loads.py from the instances of this subcircuit; do not edit
cw_tail tail VSS 7f
cw_vbp VBP VSS 7f
cw_first first VSS 13f
cw_inp INP VSS 3f
cw_mirror mirror VSS 6f
cw_inn INN VSS 3f
cw_out OUT VSS 15f
cw_source_mid source_mid VSS 10f
cw_vbpc VBPC VSS 6f
cw_zero zero VSS 4f
* END OF WIRE LOADS
.ends rovelle_ota
