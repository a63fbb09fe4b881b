Rovelle supply current in power-down with the master clock running and the clock logic in kit cells
.include ../design/rovelle_ia.sp
.include ../design/rovelle_biquad.sp
.include ../design/rovelle_top.sp
.include ../build/clkgen/rovelle_clkgen_cells.sp

.param vdd=1.8

* SUPPLY
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 0.5

* ELECTRODES
vcm vcm 0 0.6
relp vcm elp 10k
reln vcm eln 10k
ccp elp INP 100n
ccn eln INN 100n
rbp INP vcm 3.18meg
rbn INN vcm 3.18meg

* CONTROL INPUTS
* PD is high from the operating point on, RST_N high and CLK running, as on a chip whose other blocks keep
* the master clock.
vclk clk_src 0 pulse(0 {vdd} 100n 2n 2n 414.67n 833.33n)
rclk clk_src CLK 100
vpd pd_src 0 {vdd}
rpd pd_src PD 1k
vrst rst_src 0 {vdd}
rrst rst_src RST_N 1k
vband BAND 0 0
vgain GAIN 0 {vdd}
vtrim4 TRIM4 0 {vdd}
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0

* CHANNEL AND LOGIC
xtop VDD 0 PD INP INN OUT OUT_IA VREF CLK CLKI P1 P2 P1E P2E GAIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rovelle_top
xclkgen CLKI RST_N PD BAND P1 P2 P1E P2E VDD 0 rovelle_clkgen_cells
cload OUT 0 2p

.control
set num_threads=1
save i(vsupply) v(CLKI) v(P1)

* 60 whole master cycles after 20 us
tran 10n 70.1u
meas tran q integ i(vsupply) from=20.1000u to=70.0998u
let idd_ua = -q / 49.9998u * 1e6
meas tran clki_swing pp v(CLKI) from=20u to=70u
meas tran p1_max max v(P1) from=20u to=70u
print idd_ua clki_swing p1_max
.endc
.end
