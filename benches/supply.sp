Rovelle supply current with the clock logic in kit cells
.include ../design/rovelle_ia.sp
.include ../design/rovelle_biquad.sp
.include ../design/rovelle_top.sp
.include ../build/clkgen/rovelle_clkgen_cells.sp

.param vdd=1.8 band=0
.param band_level={band*vdd}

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
vclk clk_src 0 pulse(0 {vdd} 100n 2n 2n 414.67n 833.33n)
rclk clk_src CLK 100
vrst rst_src 0 pwl(0 0 5u 0 5.002u {vdd})
rrst rst_src RST_N 1k
vpd PD 0 0
vband band_src 0 {band_level}
rband band_src BAND 1k
vgain gain_src 0 {vdd}
rgain gain_src GAIN 1k
vtrim4 TRIM4 0 {vdd}
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0

* CHANNEL AND LOGIC
xtop VDD 0 PD INP INN OUT OUT_IA VREF CLK CLKI P1 P2 P1E P2E GAIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rovelle_top
xclkgen CLKI RST_N PD BAND P1 P2 P1E P2E VDD 0 rovelle_clkgen_cells
cload OUT 0 2p

* KLU and a looser charge tolerance cut the time points at each 2 ns clock edge about threefold. The default
* chgtol also rejects many steps around the edges, and a rejected step after a logic event makes the Icarus
* shim report a time reversal.
.option klu chgtol=1e-12

.control
set num_threads=1
save i(vsupply) v(P1)

* 150 Hz band: two whole periods of 80 master cycles after start-up
tran 100n 201u
meas tran q150 integ i(vsupply) from=66.7667u to=200.1000u
let idd_ua = -q150 / 133.3333u * 1e6
print idd_ua
rusage everything

* 1 kHz band: ten whole periods of 12 master cycles
alterparam band=1
reset
tran 100n 161u
meas tran q1k integ i(vsupply) from=60.1000u to=160.1000u
let idd_ua = -q1k / 100u * 1e6
print idd_ua
rusage everything
.endc
.end
