.subckt rovelle_ia VDD VSS INP INN OUT VREF GAIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBT
xcore VDD VSS INP INN FB VREF BALP BALN VBP VBPC rovelle_ia_core
* BALP rises with OUT, so it drives the inverting input
xota VDD VSS BALN BALP OUT VBP VBPC rovelle_ota
xdiv VDD VSS OUT VREF FB GAIN BALP rovelle_gain_div
xtrim VDD VSS BALP BALN VBT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rovelle_trim_dac
.ends rovelle_ia
