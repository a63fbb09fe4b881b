.subckt rovelle_bias VDD VSS PD VBP VBPC VBN VBNC VBT VREF_RAW
* Drawn by layout/rovelle_bias.py, with the fingers and resistor segments written here. Each resistor is a chain
* of equal straight segments whose l is set so that the chain keeps the value of the one resistor it replaces
* at tt: every segment adds a head of 702 Ohm, worth 0.73 um of body, and 0.247 um of end length.
* Equal units in parallel are one kit instance with m and mult at their count. The kit divides a device's
* mismatch draw by sqrt(l w mult), so the group keeps the spread of that many separate units, and every
* whole-channel transient evaluates one device where it evaluated up to 24.

* BETA MULTIPLIER PAIR
* The K devices sit in a well tied to their common source, so body effect does not enter I x R_B.
xpair_a pair_drain_a pair_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 fingers of 8, W=128, gm/ID 17.5 at 0.033 uA/um, tt 27C
xpair_b pair_drain_b pair_gate pair_source pair_source sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 m=128 mult=128 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 8 blocks of the unit, gm/ID 20.4 at 0.0041 uA/um, tt 27C
xrb_1 VDD rb_1 VSS sky130_fd_pr__res_high_po w=0.36 l=49.87 $ R_B, 98 kOhm for 1.0 uA at tt 27C, two straight segments
xrb_2 rb_1 pair_source VSS sky130_fd_pr__res_high_po w=0.36 l=49.87

* PAIR CASCODES
* R_CA leaves about 0.12 V across the K devices and 0.21 V across the unit device.
xcasc_a pair_gate pair_cascode pair_drain_a VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two fingers of 8, gm/ID 16.4 at 0.065 uA/um, tt 27C
xcasc_b VBNC pair_cascode pair_drain_b VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrca_1 pair_gate rca_1 VSS sky130_fd_pr__res_high_po w=0.36 l=81.89
xrca_2 rca_1 rca_2 VSS sky130_fd_pr__res_high_po w=0.36 l=81.89
xrca_3 rca_2 rca_3 VSS sky130_fd_pr__res_high_po w=0.36 l=81.89
xrca_4 rca_3 pair_cascode VSS sky130_fd_pr__res_high_po w=0.36 l=81.89

* NMOS MIRROR AND VBN, VBNC
* R_C puts the lower device 50 mV above its vdsat, as in every VBN unit.
xrcb_1 VBNC rcb_1 VSS sky130_fd_pr__res_high_po w=0.36 l=100.21
xrcb_2 rcb_1 VBN VSS sky130_fd_pr__res_high_po w=0.36 l=100.21
xsink_b VBN VBNC sink_b VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 16.3 at 1.06 uA/um, tt 27C
xdiode_b sink_b VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 1.0 uA at tt 27C, vdsat 0.12 V at 0.96 uA/um
xsink_a pair_cascode VBNC sink_a VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_a sink_a VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBP
* Twelve units in parallel, each the copy of a tail unit, so that the reference's own mismatch is a twelfth
* of one unit's. The twelve stacks share their middle node, which moves no current on equal units. Their
* sinks repeat the diode_b branch, so each lower device sits at diode_b's V_DS.
xunit unit_mid VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 1.0 uA at tt 27C, vdsat 0.16 V at 0.49 uA/um
xunit_casc VBP VBPC unit_mid VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 12.9 at 0.53 uA/um, tt 27C
xsink_c_casc VBP VBNC sink_c VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_c sink_c VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBPC
* A branch of its own, so that the VBP branch's sink has VBP above it rather than VBPC. The diode is a
* unit, so VBPC sits I x R_P below VBP as before and the unit device stays 50 mV above its vdsat.
xvbpc_diode vbpc_top vbpc_top VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp_1 vbpc_top rp_1 VSS sky130_fd_pr__res_high_po w=0.36 l=97.63
xrp_2 rp_1 VBPC VSS sky130_fd_pr__res_high_po w=0.36 l=97.63
xvbpc_sink VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ no cascode, fits under VBPC (0.2 V) at sf, 1.62 V, 0 C

* BETA MULTIPLIER START-UP
* The pull-up hangs from pair_gate rather than VDD, so it is cut off once the pair conducts. What still leaks
* through it (4 nA at ff, 70 C) only adds to the unit device's current. Power-down takes pair_gate to VDD
* and VBNC to VSS, which would turn the pull-up fully on, so it is cut by kick_cut and kick is held low.
xkick_cut kick_src PD pair_gate VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_up kick VBNC kick_src VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only charges the kick gate
xkick_off kick VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick pair_cascode kick VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the pair gates low

* BANDGAP CURRENT SOURCES
xsource_a core_a core_gate VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units of 125 nA, gm/ID 13.0 at 0.059 uA/um, tt 27C
xsource_b core_b core_gate VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_out VREF_RAW core_gate VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of a branch into R_OUT
xsource_trim trim_gate core_gate VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BANDGAP CORE
* Q1 sits at the centre of a 5 x 5 common-centroid array with the 24 units of Q2 around it. The ratio of 24
* gives a delta VBE of 82 mV, so an amplifier offset moves the PTAT current by 1.2% per mV instead of 1.9%.
xq1 VSS VSS core_a sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 VSS VSS emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40 m=24 mult=24
xr1_1 core_b r1_1 VSS sky130_fd_pr__res_high_po w=0.36 l=91.44 $ R2/R1 sets the zero temperature coefficient
xr1_2 r1_1 emitter_b VSS sky130_fd_pr__res_high_po w=0.36 l=91.44
xr2a_1 core_a r2a_1 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25 $ twelve segments interleaved with R2b's
xr2a_2 r2a_1 r2a_2 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2a_3 r2a_2 r2a_3 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2a_4 r2a_3 r2a_4 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2a_5 r2a_4 r2a_5 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2a_6 r2a_5 r2a_6 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2a_7 r2a_6 r2a_7 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2a_8 r2a_7 r2a_8 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2a_9 r2a_8 r2a_9 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2a_10 r2a_9 r2a_10 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2a_11 r2a_10 r2a_11 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2a_12 r2a_11 VSS VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2b_1 core_b r2b_1 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2b_2 r2b_1 r2b_2 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2b_3 r2b_2 r2b_3 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2b_4 r2b_3 r2b_4 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2b_5 r2b_4 r2b_5 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2b_6 r2b_5 r2b_6 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2b_7 r2b_6 r2b_7 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2b_8 r2b_7 r2b_8 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2b_9 r2b_8 r2b_9 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2b_10 r2b_9 r2b_10 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2b_11 r2b_10 r2b_11 VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xr2b_12 r2b_11 VSS VSS sky130_fd_pr__res_high_po w=0.36 l=106.25
xrout_1 VREF_RAW rout_1 VSS sky130_fd_pr__res_high_po w=0.36 l=102.81 $ R_OUT, 0.60 V at 0.5 uA
xrout_2 rout_1 rout_2 VSS sky130_fd_pr__res_high_po w=0.36 l=102.81
xrout_3 rout_2 rout_3 VSS sky130_fd_pr__res_high_po w=0.36 l=102.81
xrout_4 rout_3 rout_4 VSS sky130_fd_pr__res_high_po w=0.36 l=102.81
xrout_5 rout_4 rout_5 VSS sky130_fd_pr__res_high_po w=0.36 l=102.81
xrout_6 rout_5 rout_6 VSS sky130_fd_pr__res_high_po w=0.36 l=102.81
xrout_7 rout_6 rout_7 VSS sky130_fd_pr__res_high_po w=0.36 l=102.81
xrout_8 rout_7 rout_8 VSS sky130_fd_pr__res_high_po w=0.36 l=102.81
xrout_9 rout_8 rout_9 VSS sky130_fd_pr__res_high_po w=0.36 l=102.81
xrout_10 rout_9 rout_10 VSS sky130_fd_pr__res_high_po w=0.36 l=102.81
xrout_11 rout_10 rout_11 VSS sky130_fd_pr__res_high_po w=0.36 l=102.81
xrout_12 rout_11 VSS VSS sky130_fd_pr__res_high_po w=0.36 l=102.81
xvref_cap VREF_RAW VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* BANDGAP AMPLIFIER
* An NMOS pair, because at ff, 70 C the output sits near 1 V, above where a PMOS pair's sources would be.
xamp_tail amp_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VBN unit
xamp_b amp_mirror core_b amp_tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four fingers of 4, drawn ABBA with xamp_a, gm/ID 23.6 at 0.031 uA/um, tt 27C
xamp_a core_gate core_a amp_tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_diode amp_mirror amp_mirror VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core units at the core's density, so the amplifier has no systematic offset
xload core_gate amp_mirror VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The 1:24 core has about 1.4 times the loop gain of a 1:8 core, so the capacitor is 5 pF to hold the
* crossover near 0.5 MHz, where the 21 source gates already add about 2 pF.
xcomp VDD core_gate sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ dominant pole, 5 pF

* TRIM UNIT GATE
* Both lower devices sit under lvt cascodes at trim_gate, so VBT moving with the supply does not reach them.
xtrim_diode_casc trim_gate trim_gate trim_diode_mid VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 25.1 at 0.035 uA/um, tt 27C
xtrim_diode trim_diode_mid trim_gate VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 16.6 at 0.133 uA/um, tt 27C
xtrim_mirror_casc VBT trim_gate trim_mirror_mid VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim_mirror_a trim_mirror_mid trim_gate trim_string_a VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four strings of three with shared middle nodes, 4/3 of the diode: the step is I_unit x R1_eff, and R1_eff is 0.77 of what it was
xtrim_mirror_b trim_string_a trim_gate trim_string_b VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_mirror_c trim_string_b trim_gate VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbt VBT VBT VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=16 nf=1 m=18 mult=18 ad=0.1125 as=0.1125 pd=0.95 ps=0.95 $ 9 units of two fingers, the trim unit's at L=16, share 125 nA, 14 nA each, gm/ID 15.5 at 0.014 uA/um, tt 27C

* BANDGAP START-UP
* The release node compares a 15 nA copy of the multiplier with a quarter of the trim branch, so the kick
* lets go at half the core's current, where both PNPs already conduct.
xrelease_up1 release_up1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack of 8, 15 nA
xrelease_up2 release_up2 VBP release_up1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrelease_up3 release_up3 VBP release_up2 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrelease_up4 release_up4 VBP release_up3 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrelease_up5 release_up5 VBP release_up4 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrelease_up6 release_up6 VBP release_up5 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrelease_up7 release_up7 VBP release_up6 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrelease_up8 release VBP release_up7 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrelease1 release trim_gate release_down1 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 4, 31 nA at the core's full current
xrelease2 release_down1 trim_gate release_down2 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease3 release_down2 trim_gate release_down3 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease4 release_down3 trim_gate VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore_kick core_gate release VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outdrives the amplifier's 1 uA

* POWER-DOWN
* PD high takes every gate node of the multiplier, its mirrors and the bandgap core to the rail that turns it
* off, so that no bias or ota current flows, and holds both start-up nodes low. Long switches, because their
* leakage in normal operation lands on the VBT and VBP diodes.
xpd_inv_p pd_b PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_inv_n pd_b PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_pair_gate pair_gate pd_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_vbp VBP pd_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_vbpc VBPC pd_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_core_gate core_gate pd_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_vbt VBT pd_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_vbn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_vbnc VBNC PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_trim_gate trim_gate PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_kick kick PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_release release PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rovelle_bias
