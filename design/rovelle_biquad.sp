* Low-pass biquad with shared top-plate switches after "Front-End Amplifier of Low-Noise and Tunable BW/Gain
* for Portable Biomedical Signal Acquisition", section III.B, in the Fleischer-Laker low-Q form.
.subckt rovelle_biquad VDD VSS IN OUT VREF PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB VBP VBPC

* INTEGRATORS
xota1 VDD VSS VREF sum1 int1 VBP VBPC rovelle_ota
xota2 VDD VSS VREF sum2 OUT VBP VBPC rovelle_ota

* CAPACITORS AND SWITCHES
xsc VDD VSS IN int1 OUT VREF sum1 sum2 PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB rovelle_biquad_sc

* WIRE LOADS
* Written by tools/wire_loads.py from the instances of this subcircuit; do not edit
cw_vref VREF VSS 32f
cw_sum1 sum1 VSS 22f
cw_int1 int1 VSS 22f
cw_vbp VBP VSS 22f
cw_vbpc VBPC VSS 22f
cw_sum2 sum2 VSS 22f
cw_out OUT VSS 22f
cw_in IN VSS 12f
cw_ph1 PH1 VSS 12f
cw_ph1b PH1B VSS 12f
cw_ph2 PH2 VSS 12f
cw_ph2b PH2B VSS 12f
cw_ph1e PH1E VSS 12f
cw_ph1eb PH1EB VSS 12f
cw_ph2e PH2E VSS 12f
cw_ph2eb PH2EB VSS 12f
* END OF WIRE LOADS
.ends rovelle_biquad
