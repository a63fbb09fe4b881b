* Decks set vdd, range52, the trim bits b4 to b0, sup_ac, cm_ac, pin_ac and planted, and drive elp_src and
* eln_src from elcm.

* SUPPLY
vsupply vdd_src 0 dc {vdd} ac {sup_ac}
rsupply vdd_src VDD 0.5 noisy=0

* ELECTRODES
* Balanced 10 kOhm electrodes, coupled at 0.5 Hz off chip and biased to 0.6 V. The network is noiseless, so a
* .noise run driven from vpin reads the amplifier's own noise. planted is a DC difference on the bias, which acts
* as an input offset.
vcmsig elcm 0 dc 0 ac {cm_ac}
relp elp_src elp 10k noisy=0
reln eln_src eln 10k noisy=0
ccp elp pin_p 100n
ccn eln INN 100n
vpin INP pin_p dc 0 ac {pin_ac}
vbias bias 0 0.6
vplant bias_p bias {planted}
rbp pin_p bias_p 3.18meg noisy=0
rbn INN bias 3.18meg noisy=0

* CONTROL INPUTS
vgain gain_src 0 {range52*vdd}
rgain gain_src GAIN 1k noisy=0
vtrim4 trim4_src 0 {b4*vdd}
vtrim3 trim3_src 0 {b3*vdd}
vtrim2 trim2_src 0 {b2*vdd}
vtrim1 trim1_src 0 {b1*vdd}
vtrim0 trim0_src 0 {b0*vdd}
rtrim4 trim4_src TRIM4 1k noisy=0
rtrim3 trim3_src TRIM3 1k noisy=0
rtrim2 trim2_src TRIM2 1k noisy=0
rtrim1 trim1_src TRIM1 1k noisy=0
rtrim0 trim0_src TRIM0 1k noisy=0

* BIAS AND REFERENCE
xbias VDD 0 0 VBP VBPC VBN VBNC VBT VREF_RAW rovelle_bias
xvref_buf VDD 0 VREF_RAW VREF VREF VBP VBPC rovelle_ota
xcvref1 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvref2 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* AMPLIFIER
* 2 pF of MIM stands for the biquad's input branch
xia VDD 0 INP INN OUT_IA VREF GAIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBT rovelle_ia
xload OUT_IA 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
