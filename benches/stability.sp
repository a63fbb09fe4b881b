Loop gain of every feedback amplifier: balancing loop in both ranges, reference buffer, biquad integrators, bandgap core
.include ../build/benches/rovelle_bias_broken_core_gate.sp
.include ../design/rovelle_bias.sp
.include ../design/rovelle_ota.sp
.include ../design/rovelle_ia_core.sp
.include ../design/rovelle_gain_div.sp
.include ../design/rovelle_trim_dac.sp

.param vdd=1.8

* BANDGAP CORE
* The copy of rovelle_bias made by tools/break_loop.py splits core_gate between the core amplifier and the
* current sources it drives. Each injection has a copy of its own.
vbg_supply bg_vdd 0 {vdd}
xbg_v bg_vdd 0 0 bg_v_vbp bg_v_vbpc bg_v_vbn bg_v_vbnc bg_v_vbt bg_v_vref_raw bg_v_out bg_v_gate rovelle_bias_broken_core_gate
vbg_v bg_v_out bg_v_gate dc 0 ac 1
xbg_i bg_vdd 0 0 bg_i_vbp bg_i_vbpc bg_i_vbn bg_i_vbnc bg_i_vbt bg_i_vref_raw bg_i_out bg_i_gate rovelle_bias_broken_core_gate
vbg_i bg_i_out bg_i_gate dc 0
ibg_i 0 bg_i_gate dc 0 ac 1

* SUPPLY AND BIAS
vsupply VDD 0 {vdd}
vref ref 0 0.6 $ quiet VREF for the integrators

* Every loop is built twice and broken at its ota's output pin: the _v copy takes the voltage
* injection and the _i copy the current injection, so that a single sweep gives both. Each copy has
* a bias of its own, because the injected signals would otherwise reach the other loops through the
* shared mirror gates. A 1 GOhm resistor across each integrating capacitor sets the summing node's DC
* level, and its pole lies below 100 Hz.

* REFERENCE BUFFER, VOLTAGE INJECTION
xvb_v_bias VDD 0 0 vb_v_vbp vb_v_vbpc vb_v_vbn vb_v_vbnc vb_v_vbt vb_v_raw rovelle_bias
xvb_v_ota VDD 0 vb_v_raw vb_v_b vb_v_a vb_v_vbp vb_v_vbpc rovelle_ota
vvb_v vb_v_b vb_v_a dc 0 ac 1
xvb_v_dec1 vb_v_b 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xvb_v_dec2 vb_v_b 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* REFERENCE BUFFER, CURRENT INJECTION
xvb_i_bias VDD 0 0 vb_i_vbp vb_i_vbpc vb_i_vbn vb_i_vbnc vb_i_vbt vb_i_raw rovelle_bias
xvb_i_ota VDD 0 vb_i_raw vb_i_b vb_i_a vb_i_vbp vb_i_vbpc rovelle_ota
vvb_i vb_i_b vb_i_a dc 0 ac 0
ivb_i 0 vb_i_b dc 0 ac 1
xvb_i_dec1 vb_i_b 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xvb_i_dec2 vb_i_b 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* FIRST INTEGRATOR IN PH2, VOLTAGE INJECTION
xint1_v_bias VDD 0 0 int1_v_vbp int1_v_vbpc int1_v_vbn int1_v_vbnc int1_v_vbt int1_v_raw rovelle_bias
xint1_v_ota VDD 0 ref int1_v_sum int1_v_a int1_v_vbp int1_v_vbpc rovelle_ota
vint1_v int1_v_b int1_v_a dc 0 ac 1
xint1_v_hold int1_v_sum int1_v_b sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 22.515 units
rint1_v_dc int1_v_sum int1_v_b 1e9
xint1_v_sum_n int1_v_top VDD int1_v_sum 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint1_v_sum_p int1_v_top 0 int1_v_sum VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint1_v_input int1_v_top int1_v_input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xint1_v_input_n int1_v_input VDD ref 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint1_v_input_p int1_v_input 0 ref VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint1_v_feedback int1_v_top int1_v_feedback sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xint1_v_feedback_n int1_v_feedback VDD ref 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint1_v_feedback_p int1_v_feedback 0 ref VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FIRST INTEGRATOR IN PH2, CURRENT INJECTION
xint1_i_bias VDD 0 0 int1_i_vbp int1_i_vbpc int1_i_vbn int1_i_vbnc int1_i_vbt int1_i_raw rovelle_bias
xint1_i_ota VDD 0 ref int1_i_sum int1_i_a int1_i_vbp int1_i_vbpc rovelle_ota
vint1_i int1_i_b int1_i_a dc 0 ac 0
iint1_i 0 int1_i_b dc 0 ac 1
xint1_i_hold int1_i_sum int1_i_b sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 22.515 units
rint1_i_dc int1_i_sum int1_i_b 1e9
xint1_i_sum_n int1_i_top VDD int1_i_sum 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint1_i_sum_p int1_i_top 0 int1_i_sum VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint1_i_input int1_i_top int1_i_input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xint1_i_input_n int1_i_input VDD ref 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint1_i_input_p int1_i_input 0 ref VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint1_i_feedback int1_i_top int1_i_feedback sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xint1_i_feedback_n int1_i_feedback VDD ref 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint1_i_feedback_p int1_i_feedback 0 ref VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND INTEGRATOR IN PH2, VOLTAGE INJECTION
xint2_v_bias VDD 0 0 int2_v_vbp int2_v_vbpc int2_v_vbn int2_v_vbnc int2_v_vbt int2_v_raw rovelle_bias
xint2_v_ota VDD 0 ref int2_v_sum int2_v_a int2_v_vbp int2_v_vbpc rovelle_ota
vint2_v int2_v_b int2_v_a dc 0 ac 1
xint2_v_hold int2_v_sum int2_v_b sky130_fd_pr__cap_mim_m3_1 w=23.05 l=23.05 $ 10.761 units
rint2_v_dc int2_v_sum int2_v_b 1e9
xint2_v_load int2_v_b 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF
xint2_v_sum_n int2_v_top VDD int2_v_sum 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_v_sum_p int2_v_top 0 int2_v_sum VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_v_couple int2_v_top int2_v_couple sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xint2_v_couple_n int2_v_couple VDD ref 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_v_couple_p int2_v_couple 0 ref VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_v_damp int2_v_top int2_v_damp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xint2_v_damp_n int2_v_damp VDD int2_v_b 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_v_damp_p int2_v_damp 0 int2_v_b VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_v_feedback int2_v_feedback_top int2_v_feedback sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ first integrator's feedback, on its summing node
xint2_v_feedback_n int2_v_feedback VDD int2_v_b 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_v_feedback_p int2_v_feedback 0 int2_v_b VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_v_feedback_top_n int2_v_feedback_top VDD ref 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_v_feedback_top_p int2_v_feedback_top 0 ref VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND INTEGRATOR IN PH2, CURRENT INJECTION
xint2_i_bias VDD 0 0 int2_i_vbp int2_i_vbpc int2_i_vbn int2_i_vbnc int2_i_vbt int2_i_raw rovelle_bias
xint2_i_ota VDD 0 ref int2_i_sum int2_i_a int2_i_vbp int2_i_vbpc rovelle_ota
vint2_i int2_i_b int2_i_a dc 0 ac 0
iint2_i 0 int2_i_b dc 0 ac 1
xint2_i_hold int2_i_sum int2_i_b sky130_fd_pr__cap_mim_m3_1 w=23.05 l=23.05 $ 10.761 units
rint2_i_dc int2_i_sum int2_i_b 1e9
xint2_i_load int2_i_b 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF
xint2_i_sum_n int2_i_top VDD int2_i_sum 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_i_sum_p int2_i_top 0 int2_i_sum VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_i_couple int2_i_top int2_i_couple sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xint2_i_couple_n int2_i_couple VDD ref 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_i_couple_p int2_i_couple 0 ref VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_i_damp int2_i_top int2_i_damp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xint2_i_damp_n int2_i_damp VDD int2_i_b 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_i_damp_p int2_i_damp 0 int2_i_b VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_i_feedback int2_i_feedback_top int2_i_feedback sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ first integrator's feedback, on its summing node
xint2_i_feedback_n int2_i_feedback VDD int2_i_b 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_i_feedback_p int2_i_feedback 0 int2_i_b VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_i_feedback_top_n int2_i_feedback_top VDD ref 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint2_i_feedback_top_p int2_i_feedback_top 0 ref VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SUPPLY AND INPUT BIAS
vbal_supply bal_vdd 0 {vdd}
vbal_bias bal_bias 0 0.6

* 40 DB RANGE, VOLTAGE INJECTION
xbal40_v_bias bal_vdd 0 0 bal40_v_vbp bal40_v_vbpc bal40_v_vbn bal40_v_vbnc bal40_v_vbt bal40_v_vref_raw rovelle_bias
xbal40_v_vref_buf bal_vdd 0 bal40_v_vref_raw bal40_v_vref bal40_v_vref bal40_v_vbp bal40_v_vbpc rovelle_ota
xbal40_v_cvref1 bal40_v_vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbal40_v_cvref2 bal40_v_vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
rbal40_v_elp bal_bias bal40_v_elp 10k
rbal40_v_eln bal_bias bal40_v_eln 10k
cbal40_v_cp bal40_v_elp bal40_v_inp 100n
cbal40_v_cn bal40_v_eln bal40_v_inn 100n
rbal40_v_bp bal40_v_inp bal_bias 3.18meg
rbal40_v_bn bal40_v_inn bal_bias 3.18meg
rbal40_v_gain 0 bal40_v_gain 1k
rbal40_v_trim4 bal_vdd bal40_v_trim4 1k
rbal40_v_trim3 0 bal40_v_trim3 1k
rbal40_v_trim2 0 bal40_v_trim2 1k
rbal40_v_trim1 0 bal40_v_trim1 1k
rbal40_v_trim0 0 bal40_v_trim0 1k
xbal40_v_core bal_vdd 0 bal40_v_inp bal40_v_inn bal40_v_fb bal40_v_vref bal40_v_balp bal40_v_baln bal40_v_vbp bal40_v_vbpc rovelle_ia_core
xbal40_v_ota bal_vdd 0 bal40_v_baln bal40_v_balp bal40_v_ota_out bal40_v_vbp bal40_v_vbpc rovelle_ota
xbal40_v_div bal_vdd 0 bal40_v_out bal40_v_vref bal40_v_fb bal40_v_gain bal40_v_balp rovelle_gain_div
xbal40_v_trim bal_vdd 0 bal40_v_balp bal40_v_baln bal40_v_vbt bal40_v_trim4 bal40_v_trim3 bal40_v_trim2 bal40_v_trim1 bal40_v_trim0 rovelle_trim_dac
xbal40_v_load bal40_v_out 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
vbal40_v_inject bal40_v_out bal40_v_ota_out dc 0 ac 1

* 40 DB RANGE, CURRENT INJECTION
xbal40_i_bias bal_vdd 0 0 bal40_i_vbp bal40_i_vbpc bal40_i_vbn bal40_i_vbnc bal40_i_vbt bal40_i_vref_raw rovelle_bias
xbal40_i_vref_buf bal_vdd 0 bal40_i_vref_raw bal40_i_vref bal40_i_vref bal40_i_vbp bal40_i_vbpc rovelle_ota
xbal40_i_cvref1 bal40_i_vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbal40_i_cvref2 bal40_i_vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
rbal40_i_elp bal_bias bal40_i_elp 10k
rbal40_i_eln bal_bias bal40_i_eln 10k
cbal40_i_cp bal40_i_elp bal40_i_inp 100n
cbal40_i_cn bal40_i_eln bal40_i_inn 100n
rbal40_i_bp bal40_i_inp bal_bias 3.18meg
rbal40_i_bn bal40_i_inn bal_bias 3.18meg
rbal40_i_gain 0 bal40_i_gain 1k
rbal40_i_trim4 bal_vdd bal40_i_trim4 1k
rbal40_i_trim3 0 bal40_i_trim3 1k
rbal40_i_trim2 0 bal40_i_trim2 1k
rbal40_i_trim1 0 bal40_i_trim1 1k
rbal40_i_trim0 0 bal40_i_trim0 1k
xbal40_i_core bal_vdd 0 bal40_i_inp bal40_i_inn bal40_i_fb bal40_i_vref bal40_i_balp bal40_i_baln bal40_i_vbp bal40_i_vbpc rovelle_ia_core
xbal40_i_ota bal_vdd 0 bal40_i_baln bal40_i_balp bal40_i_ota_out bal40_i_vbp bal40_i_vbpc rovelle_ota
xbal40_i_div bal_vdd 0 bal40_i_out bal40_i_vref bal40_i_fb bal40_i_gain bal40_i_balp rovelle_gain_div
xbal40_i_trim bal_vdd 0 bal40_i_balp bal40_i_baln bal40_i_vbt bal40_i_trim4 bal40_i_trim3 bal40_i_trim2 bal40_i_trim1 bal40_i_trim0 rovelle_trim_dac
xbal40_i_load bal40_i_out 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
vbal40_i_sense bal40_i_ota_out bal40_i_out dc 0
ibal40_i_inject 0 bal40_i_out dc 0 ac 1

* 52 DB RANGE, VOLTAGE INJECTION
xbal52_v_bias bal_vdd 0 0 bal52_v_vbp bal52_v_vbpc bal52_v_vbn bal52_v_vbnc bal52_v_vbt bal52_v_vref_raw rovelle_bias
xbal52_v_vref_buf bal_vdd 0 bal52_v_vref_raw bal52_v_vref bal52_v_vref bal52_v_vbp bal52_v_vbpc rovelle_ota
xbal52_v_cvref1 bal52_v_vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbal52_v_cvref2 bal52_v_vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
rbal52_v_elp bal_bias bal52_v_elp 10k
rbal52_v_eln bal_bias bal52_v_eln 10k
cbal52_v_cp bal52_v_elp bal52_v_inp 100n
cbal52_v_cn bal52_v_eln bal52_v_inn 100n
rbal52_v_bp bal52_v_inp bal_bias 3.18meg
rbal52_v_bn bal52_v_inn bal_bias 3.18meg
rbal52_v_gain bal_vdd bal52_v_gain 1k
rbal52_v_trim4 bal_vdd bal52_v_trim4 1k
rbal52_v_trim3 0 bal52_v_trim3 1k
rbal52_v_trim2 0 bal52_v_trim2 1k
rbal52_v_trim1 0 bal52_v_trim1 1k
rbal52_v_trim0 0 bal52_v_trim0 1k
xbal52_v_core bal_vdd 0 bal52_v_inp bal52_v_inn bal52_v_fb bal52_v_vref bal52_v_balp bal52_v_baln bal52_v_vbp bal52_v_vbpc rovelle_ia_core
xbal52_v_ota bal_vdd 0 bal52_v_baln bal52_v_balp bal52_v_ota_out bal52_v_vbp bal52_v_vbpc rovelle_ota
xbal52_v_div bal_vdd 0 bal52_v_out bal52_v_vref bal52_v_fb bal52_v_gain bal52_v_balp rovelle_gain_div
xbal52_v_trim bal_vdd 0 bal52_v_balp bal52_v_baln bal52_v_vbt bal52_v_trim4 bal52_v_trim3 bal52_v_trim2 bal52_v_trim1 bal52_v_trim0 rovelle_trim_dac
xbal52_v_load bal52_v_out 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
vbal52_v_inject bal52_v_out bal52_v_ota_out dc 0 ac 1

* 52 DB RANGE, CURRENT INJECTION
xbal52_i_bias bal_vdd 0 0 bal52_i_vbp bal52_i_vbpc bal52_i_vbn bal52_i_vbnc bal52_i_vbt bal52_i_vref_raw rovelle_bias
xbal52_i_vref_buf bal_vdd 0 bal52_i_vref_raw bal52_i_vref bal52_i_vref bal52_i_vbp bal52_i_vbpc rovelle_ota
xbal52_i_cvref1 bal52_i_vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbal52_i_cvref2 bal52_i_vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
rbal52_i_elp bal_bias bal52_i_elp 10k
rbal52_i_eln bal_bias bal52_i_eln 10k
cbal52_i_cp bal52_i_elp bal52_i_inp 100n
cbal52_i_cn bal52_i_eln bal52_i_inn 100n
rbal52_i_bp bal52_i_inp bal_bias 3.18meg
rbal52_i_bn bal52_i_inn bal_bias 3.18meg
rbal52_i_gain bal_vdd bal52_i_gain 1k
rbal52_i_trim4 bal_vdd bal52_i_trim4 1k
rbal52_i_trim3 0 bal52_i_trim3 1k
rbal52_i_trim2 0 bal52_i_trim2 1k
rbal52_i_trim1 0 bal52_i_trim1 1k
rbal52_i_trim0 0 bal52_i_trim0 1k
xbal52_i_core bal_vdd 0 bal52_i_inp bal52_i_inn bal52_i_fb bal52_i_vref bal52_i_balp bal52_i_baln bal52_i_vbp bal52_i_vbpc rovelle_ia_core
xbal52_i_ota bal_vdd 0 bal52_i_baln bal52_i_balp bal52_i_ota_out bal52_i_vbp bal52_i_vbpc rovelle_ota
xbal52_i_div bal_vdd 0 bal52_i_out bal52_i_vref bal52_i_fb bal52_i_gain bal52_i_balp rovelle_gain_div
xbal52_i_trim bal_vdd 0 bal52_i_balp bal52_i_baln bal52_i_vbt bal52_i_trim4 bal52_i_trim3 bal52_i_trim2 bal52_i_trim1 bal52_i_trim0 rovelle_trim_dac
xbal52_i_load bal52_i_out 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
vbal52_i_sense bal52_i_ota_out bal52_i_out dc 0
ibal52_i_inject 0 bal52_i_out dc 0 ac 1

.control
set num_threads=1
op
print v(bg_v_vref_raw) v(bg_i_vref_raw) v(vb_v_b) v(bal40_v_vref)

* OTA MARGINS
* From node voltages, since an extraction renumbers the devices. The vdsat values are the largest that a
* schematic run read over the corners and the process skews: 0.19 V for the tail (ff, 1.98 V, 70 C) and
* 0.13 V for the input pair (fs, 1.98 V, 70 C).
let tail_vdsat = 0.19
let pair_vdsat = 0.13
let tail_margin_mv = 1000 * (v(bal_vdd) - v(xbal40_v_ota.tail) - tail_vdsat)
let pair_margin_mv = 1000 * (v(xbal40_v_ota.tail) - v(xbal40_v_ota.first) - pair_vdsat)
let bal52_tail = 1000 * (v(bal_vdd) - v(xbal52_v_ota.tail) - tail_vdsat)
let bal52_pair = 1000 * (v(xbal52_v_ota.tail) - v(xbal52_v_ota.first) - pair_vdsat)
let buffer_pair = 1000 * (v(xvb_v_ota.tail) - v(xvb_v_ota.first) - pair_vdsat)
let int1_pair = 1000 * (v(xint1_v_ota.tail) - v(xint1_v_ota.first) - pair_vdsat)
let int2_pair = 1000 * (v(xint2_v_ota.tail) - v(xint2_v_ota.first) - pair_vdsat)
if bal52_tail < tail_margin_mv
  let tail_margin_mv = bal52_tail
end
if bal52_pair < pair_margin_mv
  let pair_margin_mv = bal52_pair
end
if buffer_pair < pair_margin_mv
  let pair_margin_mv = buffer_pair
end
if int1_pair < pair_margin_mv
  let pair_margin_mv = int1_pair
end
if int2_pair < pair_margin_mv
  let pair_margin_mv = int2_pair
end
print tail_margin_mv pair_margin_mv

ac dec 20 0.1 1e9

* Every loop T from its two copies: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti), so T = (Tv Ti - 1)/(Tv + Ti + 2)

* BANDGAP CORE
let bg_tv = -v(bg_v_out) / v(bg_v_gate)
let bg_ti = -i(vbg_i) / (i(vbg_i) + 1)
let bg_loop = (bg_tv * bg_ti - 1) / (bg_tv + bg_ti + 2)
let bg_db = db(bg_loop)
let bg_phase = 180 / pi * cph(bg_loop)
let bg_cross = -999
meas ac bg_cross find bg_phase when bg_db=0 fall=1
meas ac bg_ugf_hz when bg_db=0 fall=1
meas ac bg_dc_db find bg_db at=1
let pm_deg = 180 + bg_cross
print pm_deg

* REFERENCE BUFFER
let vb_tv = -v(vb_v_a)/v(vb_v_b)
let vb_ti = i(vvb_i)/(1 - i(vvb_i))
let vb_t = (vb_tv*vb_ti - 1)/(vb_tv + vb_ti + 2)
let vb_db = db(vb_t)
let vb_phase = 180/pi*cph(vb_t)
let vb_cross = -999
meas ac vb_cross find vb_phase when vb_db=0 fall=1
meas ac vb_ugf_hz when vb_db=0 fall=1
meas ac vb_dc_db find vb_db at=1
let pm_deg = 180 + vb_cross
print pm_deg

* FIRST INTEGRATOR
let int1_tv = -v(int1_v_a)/v(int1_v_b)
let int1_ti = i(vint1_i)/(1 - i(vint1_i))
let int1_t = (int1_tv*int1_ti - 1)/(int1_tv + int1_ti + 2)
let int1_db = db(int1_t)
let int1_phase = 180/pi*cph(int1_t)
let int1_cross = -999
meas ac int1_cross find int1_phase when int1_db=0 fall=1
meas ac int1_ugf_hz when int1_db=0 fall=1
meas ac int1_dc_db find int1_db at=1
let pm_deg = 180 + int1_cross
print pm_deg

* SECOND INTEGRATOR
let int2_tv = -v(int2_v_a)/v(int2_v_b)
let int2_ti = i(vint2_i)/(1 - i(vint2_i))
let int2_t = (int2_tv*int2_ti - 1)/(int2_tv + int2_ti + 2)
let int2_db = db(int2_t)
let int2_phase = 180/pi*cph(int2_t)
let int2_cross = -999
meas ac int2_cross find int2_phase when int2_db=0 fall=1
meas ac int2_ugf_hz when int2_db=0 fall=1
meas ac int2_dc_db find int2_db at=1
let pm_deg = 180 + int2_cross
print pm_deg

* LOOP GAIN
* Middlebrook's double injection at the ota's output, ahead of the divider, the Miller capacitor and the load.
* It is not at FB, because OUT also reaches M4's gate through the string and the VREF buffer's output
* impedance. With FB held, that path is a loop of its own, and once BALP is high impedance its gain exceeds
* one, so T at FB gets a right half-plane pole and reads -180 degrees at DC although the amplifier settles.
let bal40_tv = -v(bal40_v_ota_out) / v(bal40_v_out)
let bal40_ti = -i(vbal40_i_sense) / (1 + i(vbal40_i_sense))
let bal40_loop = (bal40_tv * bal40_ti - 1) / (bal40_tv + bal40_ti + 2)
let bal52_tv = -v(bal52_v_ota_out) / v(bal52_v_out)
let bal52_ti = -i(vbal52_i_sense) / (1 + i(vbal52_i_sense))
let bal52_loop = (bal52_tv * bal52_ti - 1) / (bal52_tv + bal52_ti + 2)
let bal40_loop_db = db(bal40_loop)
let bal52_loop_db = db(bal52_loop)
let bal40_phase = 180 / pi * cph(bal40_loop)
let bal52_phase = 180 / pi * cph(bal52_loop)

* 40 DB RANGE
meas ac bal40_dc_db find bal40_loop_db at=1
meas ac bal40_dc_phase find bal40_phase at=1
meas ac bal40_crossover when bal40_loop_db=0 fall=1
meas ac bal40_cross_phase find bal40_phase when bal40_loop_db=0 fall=1
let pm_deg = 180 + bal40_cross_phase
if abs(bal40_dc_phase) > 90
  echo "bal40: the loop gain is negative at 1 Hz, so the loop has the wrong sign"
  let pm_deg = 0
end
let bal40_crossover_khz = bal40_crossover / 1000
print bal40_dc_db bal40_crossover_khz
print pm_deg

* 52 DB RANGE
meas ac bal52_dc_db find bal52_loop_db at=1
meas ac bal52_dc_phase find bal52_phase at=1
meas ac bal52_crossover when bal52_loop_db=0 fall=1
meas ac bal52_cross_phase find bal52_phase when bal52_loop_db=0 fall=1
let pm_deg = 180 + bal52_cross_phase
if abs(bal52_dc_phase) > 90
  echo "bal52: the loop gain is negative at 1 Hz, so the loop has the wrong sign"
  let pm_deg = 0
end
let bal52_crossover_khz = bal52_crossover / 1000
print bal52_dc_db bal52_crossover_khz
print pm_deg
.endc
.end
