Sampled and folded noise of the biquad in the 150 Hz band, input-referred estimate from .noise
* ngspice has no periodic noise analysis, so every sampled source below is taken from .noise on
* the network that holds it when its phase ends, and is folded into 0.5 to 150 Hz as white noise.

.include ../design/rovelle_ia.sp

.param vdd=1.8

* SUPPLY AND BIAS
vsupply VDD 0 {vdd}
xbias VDD 0 0 VBP VBPC VBN VBNC VBT VREF_RAW rovelle_bias
vref ref 0 dc 0.6 ac 1

* AMPLIFIER AHEAD OF THE FILTER
* 52 dB range, trim code 16, noiseless electrodes, so that only the amplifier's own noise is folded.
xia_bias VDD 0 0 ia_vbp ia_vbpc ia_vbn ia_vbnc ia_vbt ia_vref_raw rovelle_bias
xia_vref_buf VDD 0 ia_vref_raw ia_vref ia_vref ia_vbp ia_vbpc rovelle_ota
xia_cvref1 ia_vref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xia_cvref2 ia_vref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
via_cm ia_cm 0 0.6
via_dm ia_elp ia_cm dc 0 ac 1
ria_elp ia_elp ia_inp_c 10k noisy=0
ria_eln ia_cm ia_inn_c 10k noisy=0
cia_p ia_inp_c ia_inp 100n
cia_n ia_inn_c ia_inn 100n
ria_bp ia_inp ia_cm 3.18meg noisy=0
ria_bn ia_inn ia_cm 3.18meg noisy=0
xia VDD 0 ia_inp ia_inn ia_out ia_vref VDD VDD 0 0 0 0 ia_vbp ia_vbpc ia_vbt rovelle_ia
xia_load ia_out 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 $ the biquad's input branch, about 2 pF

* FIRST TOP PLATE AT THE END OF PH1
* The charge left on a top-plate island is kT times its capacitance whatever the bottom switches
* are, so the bottom plates sit on ref here.
xsample1_ref sample1 VDD ref 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample1_refp sample1 0 ref VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample1_input sample1 ref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsample1_feedback sample1 ref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* SECOND TOP PLATE AT THE END OF PH1
xsample2_ref sample2 VDD ref 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample2_refp sample2 0 ref VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample2_couple sample2 ref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsample2_damp sample2 ref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* FIRST INTEGRATOR IN PH2
xota1 VDD 0 ref sum1 int1 VBP VBPC rovelle_ota
xhold1 sum1 int1 sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 22.515 units
rhold1 sum1 int1 1e9 noisy=0 $ DC path for the operating point only
xtop1_n top1 VDD sum1 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop1_p top1 0 sum1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput top1 input sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xinput_n input VDD ref 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput_p input 0 ref VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeedback top1 feedback sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xfeedback_n feedback VDD ref 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeedback_p feedback 0 ref VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND INTEGRATOR IN PH2
xota2 VDD 0 ref sum2 OUT VBP VBPC rovelle_ota
xhold2 sum2 OUT sky130_fd_pr__cap_mim_m3_1 w=23.05 l=23.05 $ 10.761 units
rhold2 sum2 OUT 1e9 noisy=0
xload OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF
xtop2_n top2 VDD sum2 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop2_p top2 0 sum2 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcouple top2 couple sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcouple_n couple VDD ref 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcouple_p couple 0 ref VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdamp top2 damp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdamp_n damp VDD OUT 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdamp_p damp 0 OUT VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ISLAND CHARGE PROBES
* Each island holds its charge error as (v_top - mean of its bottom plates) times 2 units, read by
* noiseless behavioural probes that load nothing.
bcharge1 charge1 0 v = v(top1) - 0.5*v(input) - 0.5*v(feedback)
bcharge2 charge2 0 v = v(top2) - 0.5*v(couple) - 0.5*v(damp)

.control
set num_threads=1
let fs = 15k
let band = 150 - 0.5
let gain = 398

* SAMPLED KT/C
noise v(sample1) vref dec 20 0.5 1e12
let p = onoise_total^2
set sample1_v2 = $&p
noise v(sample2) vref dec 20 0.5 1e12
let p = onoise_total^2
set sample2_v2 = $&p

* OTA AND SWITCH NOISE IN PH2
* In-band ota noise acts as an offset on the summing node and counts directly. The island charge
* frozen when the early phase falls is sampled, and what of it lies above fs/2 folds.
noise v(sum1) vref dec 20 0.5 150
let p = onoise_total^2
set sum1_band = $&p
noise v(charge1) vref dec 20 7.5k 1e12
let p = onoise_total^2
set charge1_fold = $&p
noise v(sum2) vref dec 20 0.5 150
let p = onoise_total^2
set sum2_band = $&p
noise v(charge2) vref dec 20 7.5k 1e12
let p = onoise_total^2
set charge2_fold = $&p

* AMPLIFIER NOISE ABOVE FS/2
* What the amplifier puts out above fs/2 folds into the band when the biquad samples it.
noise v(ia_out,ia_vref) via_dm dec 20 7.5k 100meg
let p = onoise_total^2
set ia_above = $&p

* SUM AT THE FILTER INPUT
* An island's charge error C_top x v reaches the input as v x C_top/C_input: 2 for the first
* integrator, and 2/(C_damp/C_couple) = 2 for the second, since int1 carries the input at unity DC gain.
let share = band/(fs/2)
let ktc_v2 = 4*($sample1_v2 + $sample2_v2)*share
let ota_v2 = 4*($sum1_band + $charge1_fold*share + $sum2_band + $charge2_fold*share)
let ia_v2 = $ia_above*share
let ktc_uvrms = sqrt(ktc_v2)/gain*1e6
let ota_uvrms = sqrt(ota_v2)/gain*1e6
let ia_fold_uvrms = sqrt(ia_v2)/gain*1e6
let vn_uvrms = sqrt(ktc_v2 + ota_v2 + ia_v2)/gain*1e6
print ktc_uvrms ota_uvrms ia_fold_uvrms vn_uvrms
.endc
.end
