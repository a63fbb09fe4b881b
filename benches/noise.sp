Rovelle amplifier input-referred noise, 52 dB range
.include ../design/rovelle_bias.sp
.include ../design/rovelle_ota.sp
.include ../design/rovelle_ia_core.sp
.include ../design/rovelle_gain_div.sp
.include ../design/rovelle_trim_dac.sp
.include ../design/rovelle_ia.sp
.param plot_data=0
.csparam plot_data={plot_data}

.include ia_fixture.sp
.param vdd=1.8 range52=1 b4=1 b3=0 b2=0 b1=0 b0=0 sup_ac=0 cm_ac=0 pin_ac=1 planted=0

* ELECTRODE SIGNAL
* Only the 0.6 V bias reaches the pins. The test source is vpin, in series with INP at the pin, so the figure is
* the amplifier's own and not shaped by the 0.5 Hz coupling.
vdmp elp_src elcm 0
vdmn eln_src elcm 0

.control
set num_threads=1
op

* PLOT DATA
* plot_data=1 writes the density up to 10 kHz into the run's folder for tools/plots.py. It runs ahead of the
* band's own analysis, which reads its totals from the current plot.
if plot_data > 0.5
  noise v(OUT_IA,VREF) vpin dec 20 0.5 10k 1
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  wrdata ia_noise.dat inoise_spectrum
end

* 44 points a decade from 0.5 Hz put the last point at 150.05 Hz, so the band reaches 150 Hz.
noise v(OUT_IA,VREF) vpin dec 44 0.5 150.1 1

* CONTRIBUTIONS
* benches/noise_parts.py groups the integrated noise of every device from this file. It names the devices
* of an extracted input stage by their nets, since extraction renumbers them. On an extraction the two
* input-pair tails (and their cascodes) have nets that LVS cannot tell apart, so each pair of groups is
* reported as one.
set filetype=ascii
write noise_parts.raw
let vn_uvrms = inoise_total * 1e6
print vn_uvrms

.endc
.end
