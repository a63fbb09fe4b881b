.subckt rovelle_ia VDD VSS INP INN OUT VREF GAIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBT
xcore VDD VSS INP INN FB VREF BALP BALN VBP VBPC rovelle_ia_core
* BALP rises with OUT, so it drives the inverting input
xota VDD VSS BALN BALP OUT VBP VBPC rovelle_ota
xdiv VDD VSS OUT VREF FB GAIN BALP rovelle_gain_div
xtrim VDD VSS BALP BALN VBT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rovelle_trim_dac

* WIRE LOADS
* Written by tools/wire_loads.py from the instances of this subcircuit; do not edit
cw_inp INP VSS 12f
cw_inn INN VSS 12f
cw_fb FB VSS 22f
cw_vref VREF VSS 22f
cw_balp BALP VSS 42f
cw_baln BALN VSS 32f
cw_vbp VBP VSS 22f
cw_vbpc VBPC VSS 22f
cw_out OUT VSS 22f
cw_gain GAIN VSS 12f
cw_vbt VBT VSS 12f
cw_trim4 TRIM4 VSS 12f
cw_trim3 TRIM3 VSS 12f
cw_trim2 TRIM2 VSS 12f
cw_trim1 TRIM1 VSS 12f
cw_trim0 TRIM0 VSS 12f
* END OF WIRE LOADS
.ends rovelle_ia
