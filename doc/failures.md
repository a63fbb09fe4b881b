# Design failures

Each entry is a failure met while building the channel, with its cause and the fix that went in. Every figure here comes from the schematic, in a run of the bench that the entry names (with `signoff sim` at the corner given, tt where none is given) or in a scratch deck of that block at tt.

## Clock logic counted every master cycle twice under d_cosim

- Failed: in the channel bench, ph1 lasted 2.5 master cycles instead of 5 and the period was 6 cycles in the 1 kHz band. With a 10 ns time step the count was wrong in another way.
- Cause: the adc_bridge had in_low = 0.6 V and in_high = 1.2 V. An edge that crosses that band passes through the unknown state, and Icarus takes both 0 to X and X to 1 as rising edges.
- Fix: in_low and in_high both at vdd/2, so the bridge has no unknown band. The same RTL in Icarus alone gave the right sequence, which located the fault in the bridge.

## Bias

- Failed: the DC operating point landed on a low state with about 40 nA in the beta multiplier. Cause: the self-biased loop has a second, degenerate solution. Fix: the start-up branch was rebuilt (below), and the characterisation of the bias uses a transient from zero state.
- Failed: the beta multiplier stuck at 30 nA. Cause: pfet_01v8 cascodes on the lvt pair could not conduct. Fix: lvt cascodes, and R_CA raised to 320 kOhm, which also lifted the K devices' V_SD from 83 to 120 mV.
- Failed: a capacitive start-up kick coupled 37 nA on the 10 us ramp and about 0.4 nA on the 1 ms ramp, and its switch on VBN already conducted in the low state. Fix: a DC inverter gated by VBNC, with its pull-up hung from the pair gate so that it is cut off once the pair conducts.
- Failed: the VBP unit sourced 7% more than the VBN unit. Cause: the VBP reference sink ran at a V_DS of 0.46 V while the VBN reference sat near the triode edge. Fix: an lvt cascode at VBN on that sink, and R_C and R_P set for V_dsat + 50 mV.
- Failed: a W=4 mirror against a W=8 branch gave 0.73 uA instead of 0.62 uA. Cause: the kit's threshold depends on width at narrow widths, so W scaling does not mirror. Fix: every mirror is a set of repeated identical units.
- Failed: the bandgap start-up release node stuck at mid-rail and left VREF 5% high at ff. Cause: a W=0.5 L=8 pull-up sourced 125 nA, twice the estimate. Fix: an 8-high pull-up stack against a 4-high detector stack.
- Failed: VREF spread 3.6% (one sigma) under mismatch. Fix: four times the area on the current source units and a larger core amplifier pair. A 32 x 8 pair cut the bandgap loop's phase margin to 38 degrees through its gate capacitance, so the pair went back to 16 x 4 and the compensation capacitor went from 2 to 3 pF. The spread is now 1.8%.
- Failed: at ff_1v98_70c the startup_offset bench's 9.7 mV core amplifier offset left VREF 10.15% low, outside the 10% band, so the startup_core_offset row read the run's 300 us. Cause: with an emitter ratio of 8 (delta VBE of 54 mV at 27 C) the PTAT half of the core current moved about 1.9% per mV of offset. Fix: a ratio of 24 in a 5 x 5 common-centroid array (delta VBE of 82 mV), R1 and R2 at l = 178 and 1245 um, which hold the core current and VREF_RAW and bring the error to -7.0 and +6.4% at that corner. The loop gain rose by about 1.4 and cut the bandgap loop's phase margin from 68 to 57 degrees, so the compensation capacitor went from 3 to 5 pF (66 degrees at tt). The VREF spread under mismatch went from 2.2 to 1.7% (one sigma, ten samples of the startup bench at tt).
- Failed: the trim unit moved 3.3% over supply. Cause: the mirror's V_DS followed VBT. Fix: lvt cascodes on the trim diode and mirror, which bring it to 0.6%.
- Failed: the start-up fault first planted as a misspelt drain of the start-up device was not caught at tt, because the weak pull-up still pumped enough charge through the pair to start it. The fault patch therefore cuts the pull-up's source. At ff, 70 C the lvt pair conducts about 0.4 uA at zero gate drive and starts itself, so that corner does not see the fault.

## Amplifier

- Failed: the tails gave 3.2 uA instead of 5 uA. Cause: narrow-width binning breaks W scaling. Fix: repeated unit instances.
- Failed: the gain sat 8% off the prediction. Cause: body effect with the pair wells at VDD scaled R1 and R2 unequally. Fix: each pair's well is tied to its source.
- Failed: the 52 dB range read 0.09 dB low against the 40 dB range. Cause: the DC loop gain was only about 40 dB, because a 400 kOhm divider loaded the ota's second stage and BALP's impedance was about 0.55 MOhm. Fix: a 1.6 MOhm divider string, R_AB of 2 MOhm and the input pair at L = 2.
- Failed: bandwidth and ota noise could not both be met through R_AB. With R_AB at 1 MOhm the 52 dB range crossed near 150 kHz with poor margin, and R_AB near 90 kOhm brought in the ota's own noise (about 8 uVrms input-referred). Fix: a 1.48 pF Miller capacitor from OUT to BALP in the gain divider, so that the crossover is set by N, R2_eff and that capacitor.
- Failed: a 5 uA feedback-pair tail of plain units gave about 6 uVrms of input noise per tail. Fix: 1 uA feedback tails made of four series strings of four units.
- Failed: G_core rose 0.41 dB at ff, 70 C. Cause: gds of the L = 1 feedback pair scaled R2_eff. Fix: L = 4, which brings the corner spread to -0.12 and +0.17 dB.
- Failed: the trim step was 0.44 mV. Cause: R1_eff is 31.5 kOhm (R1 of 10 kOhm plus 2/gm of 21.5 kOhm), not 28 kOhm. Fix: the trim unit is W = 0.5, L = 8.8.
- Failed: the sinks' gm x R_S was 3.3 with 25 kOhm. Fix: R_S of 31 kOhm.
- Failed: in the noise bench a `save` ahead of `.noise` aborted the analysis. Fix: no `save` in that deck.

## Ota, biquad and clocks

- Failed: a cascoded ota tail did not fit above a 0.8 V input at ss, 1.62 V, 0 C (0.07 V left). Fix: one tail device at VBP, which leaves 0.10 V of margin there.
- Failed: ota gain of 74 dB at ss (56 dB into 300 kOhm). Fix: input pair at L = 2 and mirror load at L = 8, giving 81 dB and 62.5 dB.
- Failed: the NMOS load's flicker noise was about ten times the pair's. Fix: W = 4, L = 8 load, which cut the in-band noise fourteenfold. Its mirror pole cost about 5 degrees, won back with a 43 kOhm nulling resistor.
- Failed: the first capacitor scaling of the biquad let int1 swing 1.45 times OUT. Fix: every switched capacitor at one unit, with integrating capacitors of 22.5 and 10.8 units.
- Failed: standard-threshold switches reached 200 kOhm near 0.9 V at ss. Fix: lvt transmission gates, under 20 kOhm.
- Failed: the first 1 ms slice of the whole channel took 373 s of CPU, which put the 150 Hz run near 110 minutes. Cause: the 2 ns master clock edges into the clock buffer drew about 110 time points per master cycle, a fifth of them rejected. Fix: `.option klu chgtol=1e-12` in the channel and supply benches, 115 s for the same slice with the output moved by less than 2 mV. A tighter chgtol of 1e-13 made the Icarus shim report time reversals after rejected steps, so it is not used.

## CMRR under mismatch

- Failed: the cmrr row at tt read 75.95 dB on its worst sample (sample 8), and three of the ten samples were below 85 dB. The same amplifier without mismatch read 103.1 dB.
- Cause: the balancing ota's own offset holds BALP and BALN a few mV apart, so M1 and M2 run at different V_DS. Their sources follow the input common mode while their drains sit at the balancing nodes, and each branch's gds then carries about 1.2 uA per volt of common mode. The gm term nearly cancels it, but the unequal V_DS leaves a difference. Switching mismatch on one group at a time showed the ota alone at 80.7 dB on sample 8 and every other group (bias, pairs, tails, sinks, resistors, divider, DAC, VREF buffer) at 98 to 104.5 dB. A planted 5 mV on the ota's input device or mirror load gave 82.9 and 82.3 dB.
- Attempts, each on the ten tt samples or on sample 8 (the worst):
  1. Input pair at L = 4 (W = 700): 77.3 dB on sample 8.
  2. A cascode on each input drain whose gate follows INP - 0.25 V (a scratch test with an ideal source for the gate): 71.8 dB, because the cascode keeps only 0.09 V of V_DS with BALP at 0.71 V.
  3. A wide device on the same gate above each input device (4 x W = 1000, L = 1): 86.7 dB on sample 8.
  4. The same at L = 2: worst 90.3 dB over the ten samples at tt and 100.8 dB at ss_1v62_0c. The stability bench then read the balancing loop's phase at 1 Hz as -172 degrees in both ranges, so it was not adopted at first.
  5. Attempt 4 rebuilt, with the stability reading traced. The bench broke the balancing loop at FB, which left a second loop closed, from OUT through the gain string and the VREF buffer's output impedance to M4's gate, BALP and the ota. In the amplifier that path is common mode at M3 and M4 and cancels, but with FB held it is a loop of its own. The cascode takes M1's gds off BALP and raises that loop's gain from 0.84 to 1.32, so the loop gain at FB gets a right half-plane pole near 3 Hz and reads -180 degrees at DC. A closed-loop step of 0.5 mV settles to 50.0 and 199.9 mV in the two ranges with 0.1% overshoot, as on the old core. Fix: the stability bench breaks the balancing loop at the ota's output, which every path passes through (76 and 81 degrees at tt). At ff_1v98_70c, outside the row, the CMRR was then only 54 dB, because the stack from src_p to BALP was 0.21 V and left the cascode 0.09 V.
  6. Sinks M5 and M6 at W = 640, L = 2 in place of W = 160, L = 8, the same gate area with gm x R_S of 5.2. Their VGS is 0.1 V lower, which gives the input stack 0.32 V at ff_1v98_70c.
  7. For more headroom at ff_1v98_70c, a single W = 1280, L = 1 sink: ngspice stopped with no valid model, because the lvt nfet's bins end near W = 1 mm. Fix: fingers.
  8. Sinks of 2 x W = 640 at L = 1: at L = 1 the lvt nfet's threshold is 0.49 V against 0.46 V at L = 2, so four times the W/L bought little VGS. With R_S shortened to l = 72.86 the stack at ff reached 0.37 V and sample 8 read 95.3 dB in a scratch deck, but L = 1 was dropped for the lower threshold at L = 2.
  9. Sinks of W = 2560, L = 2 in four fingers, with R_S at l = 72.86 (about 20.5 kOhm). gm x R_S is 4.3 at tt, 4.6 at ss_1v62_0c and 4.1 at ff_1v98_70c, and the stack from src_p to BALP at ff is 0.42 V.
  10. Input devices at L = 4 on top of attempt 9 raised M1's V_SD at ff to 0.16 V, but gm fell, R1_eff rose and gain52 dropped by 0.56 dB at ff. Not adopted, since it would need R1 re-sized and the trim step checked again.
- State: attempt 9 is in the design. With it, `signoff sim` of the cmrr bench on the schematic reads 99.7 dB worst over the ten samples at tt (sample 5), 100.9 dB at ss_1v62_0c and 93.6 dB at ff_1v98_70c, where it read 76.7 dB before (the last two outside the row, which holds at typical only). The 100 dB stretch figure is missed on one sample at tt and four at ff. The figure of the sign-off run is in the results table of the project readme. The lower R_S costs white noise: the filter noise estimate, which folds the IA's white noise at the sample rate, rose from 0.56 to 0.75 uVrms to 0.94 to 1.21 uVrms between the sign-off runs of commits 7564472 and b9048ea, while the noise row fell slightly (1.35 to 1.33 uVrms worst).

## Drawing the input stage

- Failed: several devices of the input stage could not be drawn. The input cascodes were single fingers of W = 1000, the sinks four fingers of 640 um and the input pair single fingers of 400 um. Fix: fingers of 10 um on the pairs and cascodes and 20 um on the sinks, all in the model bin that starts at 7 um, so the simulated bin is the one the single devices used. The input cascodes went from L = 2 to L = 1 at the same W/L, a quarter of their gate area. With `signoff sim` of the cmrr bench at tt on the schematic, the worst of ten samples went from 99.7 to 95.2 dB (93.7 dB at L = 0.5, so L = 1 was kept), and the noise row moved from 1.297 to 1.315 uVrms worst at tt.
- Failed: Magic extracted the 0.35 um wide R2 and R_AB as the kit's fixed-width 0p35 resistor, whose model reads about 14% higher than the generic res_high_po and makes no noise in `.noise`. The extraction would have moved the gain and silently dropped the noise of both resistors. Fix: both are drawn 0.36 um wide, which extracts as the generic model, and l is set again (R2 652.7 kOhm at tt, as before).
- Failed: LVS kept the dummy devices at the ends of each array, because their gates sat on the gate bar and only a device with gate, drain and source on one net counts as shorted. Fix: each dummy gate is tied to its end diffusion.
- Failed: Magic's full rules found 572 p-diffusion and 280 n-diffusion points more than 15 um from a tap. Fix: a second tap strip under each band of gates.
- Failed: vias centred off the manufacturing grid came out 0.155 um wide (KLayout rule via.1a). Fix: cut centres are snapped to the grid before drawing.
- Failed: where a gate net was also a routing band above the devices (BALN over the sinks), only the upper band was drawn and the sink gates floated. Fix: gate bands are drawn apart from the routing bands.
- Failed: in `signoff/rovelle_ia_core.toml`, listing the schematic-only blocks (bias, ota, gain_div, trim_dac) as cells made signoff fail the noise row with "has no layout yet". Fix: only the drawn core is listed, and the noise deck includes the schematics of the other blocks itself, which signoff records in a note.
- Failed: the noise deck's contribution lines named schematic devices (xia.xcore.xm1 and so on), which do not exist in the extracted netlist, so the deck would stop with an error on the extraction. Fix: the deck writes its noise vectors and `benches/noise_parts.py` groups them by device, naming extracted core devices by their nets. The two input-pair tails and their cascodes have nets that cannot be told apart on the extraction, so each pair of them is reported as one group.

## Crossings

- Failed: the first `make crossings` ran the trim bench with `--samples 1`, which `signoff sim` refuses (it takes 0, or 2 or more), and `--samples 0` leaves the trim rows out. tools/crossings.py reported the six trim runs as "no figure" and exited 1. Fix: the trim bench runs two samples at each crossing.

## Simulation time of the extracted core

- Failed: in a clean-clone `.ci/run` of commit e37d745, each 1 kHz channel run had used more than 28 minutes of CPU when the run was stopped, against about 6 minutes on the schematic core, so the 150 Hz run would not have fitted in CI's time. Cause: Magic extracts every finger as its own device, 954 devices in the input stage against about 120 in its schematic. Fix: `tools/merge_fingers.py` merges parallel fingers of equal model, L, W and nets into one multi-finger device and keeps every capacitor and resistor, and `signoff/rovelle.toml` simulates that netlist (113 devices). With `signoff sim` at tt, noise (1.2871 to 1.3149 uVrms) and the ia_ac gains (40.011 and 52.033 dB) read the same on both netlists to the printed digit.

## Final figures with the drawn core and wire loads

- Missed (stretch): on the extracted input stage the 100 dB CMRR stretch figure is missed on 2 of the 10 mismatch samples at tt (94.7 dB worst, sample 7, in the sign-off run of the clean-clone `.ci/run` of commit 2b3aada); on the schematic without wire loads it was 99.7 dB worst with 1 of 10 below. The 85 dB limit is met on every sample. Cause: not separated here; the extraction adds capacitance on the balancing and source nodes of the pairs, and the mismatch samples differ in their devices from those of the schematic. Not mended: it is a stretch figure, listed under the datasheet's known limits.
- Missed (aim): CI took 2134 s (35.6 minutes) in that run against its 30 minute aim, 1818 s of it the 150 Hz channel run on one core. Cause: the 18 ms transient at about 34 time points a master cycle. What was tried is in the design review's finding 9; not mended. With the model, agreement, logic and flow benches the clean-clone `.ci/run` of commit 40848c1 took 2667 s (44.5 minutes): the 150 Hz run started 4.5 minutes late and took 2128 s beside the agreement bench's six 1 kHz channel runs.
- Moved, still met: the start-up time at ss_1v62_0c went from 10.4 to 13.4 us (startup bench, schematic), the only row that moved by more than a few percent once the bias and reference blocks carried their estimated wire loads.

## Model, logic testbench and flow

- Failed: the first model bench stopped with "indexing a scalar" on `vm(OUT_IA,VREF)[0]` after a one-point `.ac`, and with "no such plot named noise1" after `.noise`. Cause: a one-point analysis gives scalars, and ngspice numbers its plots across every analysis of the session, so the spectrum plot of the first `.noise` was noise3. Fix: the scalar is read as it is, and the spectrum is taken with `setplot previous`.
- Failed: the model's parameter reader did not compile in Icarus 13, which has no associative array with string keys and compares `case` on a string wrongly. Fix: a bit a parameter marks what was read, and the name is scanned into a bit vector for the `case`.
- Failed: with the planted biquad fault (coupling capacitor at twice its width) the corner search stopped with an error instead of a figure, because the faulted 1 kHz corner (1.78 kHz at tt) lay outside the bracket of 0.6 to 1.6 times the nominal corner. Fix: the bracket is a quarter to four times the nominal corner, with 18 bisection steps.
- Failed: the first trim tests on the model reported the offset before trim 2.5% high (2.768 mV for 2.700 mV planted). Cause: without a gain the search takes the step as the nominal 0.4 mV, while the model's step at tt is 0.393 mV. Fix: the tests pass the part's 52 dB gain, as the benches do.
- Failed: a reset asserted while ph2e was high left OUT and int1 of the model at about -1.6 and -0.8 mV instead of zero. Cause: reset drops ph2e, and the biquad's update on that fall ran after the clear. Fix: the model's phase edges move the integrators only while rst_n is high.
- Failed: with one output line a biquad sample, every second line of a long record repeated the OUT before it, so the record ran a period late. Cause: the testbench wrote its line on the fall of ph2e, the same event on which the model moves OUT, and Icarus alternates the two. Fix: the line is written at the next falling master edge.
- Failed: the logic testbench's check for unknown phases fired on every cycle with every phase known. Cause: Icarus 13 returns 1 for `$isunknown` of a concatenation. Fix: the check uses the reduction XOR compared with 1'bx.
- Failed: in the flow script, slack read after `extract_parasitics` left 85 drivers without parasitics, so the timer did not use the extracted RC. Fix: the parasitics are written to SPEF and read back before timing.
- Not mended: an unknown BAND at the release of reset leaves the clock logic's period end unknown in simulation, and every phase stays X until the next reset (the reset test with BAND left X printed 2888 unknown outputs). The flop holds a 0 or a 1 in silicon, so this is simulation pessimism; BAND is a static pin, and the datasheet requires it driven at reset.
- Caught, in the clean-clone `.ci/run` of commit 40848c1: the fault `couple_unit_wide` moved fc1k_hz to 1777.8 to 1793.4 Hz over the three corners, and `ph2_early` gave 19248 testbench failures. The model reads 0.02 to 0.10 dB below the transistors at 500 Hz (most at the extreme corners), inside the 0.2 dB row. Its cause is not separated here.

## Drawing the rest of the amplifier

- Failed: the balancing ota's input pair came out of saturation where PMOS is fast and hot. An operating point of the amplifier fixture at ff_1v98_70c read 0.115 V from the pair's tail to its drains, with the pair's vdsat at 0.083 V, and the stability bench read the balancing loop's DC gain in the 52 dB range at 34.9 dB (schematic, `signoff sim` of the stability bench). Cause: the pair's sources sit one |VGS| of a low-threshold PMOS above the balancing nodes (about 0.43 V there), and its drains at the VGS of the NMOS second stage. Attempt 1: the mirror load and the second-stage device in nfet_01v8_lvt, which lowers the drains by about 0.1 V. The pair then kept 0.155 V at process fs, 1.98 V, 70 C, but its output conductance there was five times that at tt, and the loop gain read 39.6 dB (schematic, a scratch configuration with the skews as corners). Attempt 2: the pair at a quarter of its width (W = 5, L = 2, two fingers), which raises |VGS| by about 60 mV, and the second stage at L = 4: 44.9 dB at fs with one finger a device, 41.7 dB once the pair was split into the two fingers of 2.5 um that the layout draws. Fix (attempt 3): the pair at W = 10, L = 4 in two fingers, the same density at half the output conductance. The loop gain then read 49.0 dB at fs_1v98_70c and 52.0 dB at ff_1v98_70c, with 0.14 V of margin over the pair's largest schematic vdsat (`signoff sim` of the stability bench, schematic).
- Failed: with trim units of W = 0.5, L = 16.8 in two fingers on VBT diodes of W = 0.5, L = 8, the step moved by 12% from 0 to 70 C at ss (0.473 and 0.420 mV), and a planted +5 mV offset trimmed at 27 C read 0.43 mV at 0 C (`signoff sim` of the trim_planted bench at ss_1v62_0c, schematic). Cause: in weak inversion the ratio of two devices of different L follows the difference of their thresholds over n kT/q, so it is no longer a ratio of sizes. Fix: the bias's nine VBT diodes take the unit's own fingers at L = 16, and the units L = 17. The step then read 0.405 to 0.414 mV at the three corners at 0 and 70 C, and the planted part 0.18 mV worst.
- Failed: in the clean-clone `.ci/run` of commit e1e06c1 (every row met), the model bench read the trim step at mid-scale as 0.452 mV at ss_1v62_0c and 0.360 mV at ff_1v98_70c, against 0.403 mV at tt. Cause: the kit scales its process corner shifts with each device's area, and the channel's configuration simulated the trim DAC with its fingers merged, so bit 4 became one device of 32 fingers and bit 0 one of 2, each shifted by its own amount; Magic's unmerged extraction gave 0.385 and 0.417 mV, and the schematic, with a unit of W = 1 in two fingers against the extraction's fingers of W = 0.5, 0.398 and 0.406 mV (an operating point at codes 15 and 16, gain taken as 400). Fix: the schematic writes every finger of the units and of the bias's VBT diodes as its own instance of W = 0.5, as drawn and as Magic extracts them. Schematic and extraction then agree, and the step at mid-scale read 0.397 mV at ss, so the units went to L = 16.6: 0.406, 0.412 and 0.416 mV at ss, tt and ff (same operating point, with the trim DAC as Magic extracts it).
- Failed (budget): with the trim DAC unmerged in the channel's configuration, the clean-clone `.ci/run` of commit beb1b65 passed (every configuration SIGNOFF PASS) but used 232.6 CPU minutes against the 200 allowed, and 55.1 minutes on 8 cores. Each 1 kHz channel run took 505 to 545 s and the 150 Hz run 2681 s, a quarter more than with the merged DAC. Cause: 92 devices against 27 in the DAC, most of them long units. The channel's configuration went back to the merged netlist (commit 3bd1c9a), and its clean-clone `.ci/run` of commit d3bea5a passed in 186.8 CPU minutes, but there the model bench read the trim step at mid-scale as 0.477 mV at ss_1v62_0c and 0.359 mV at ff_1v98_70c, against 0.412 mV at tt.
- Failed: the merged netlists took the wrong process corner. Cause: `tools/merge_fingers.py` wrote a set of parallel fingers as one device of the summed width with nf fingers, and the kit's MOS subcircuits scale the corner shift of the threshold with the instance's w and l (a factor 0.028 x 7 / w + 0.972 in the pfet_01v8 model), so 32 fingers of W = 0.5 took the shift of one device of W = 16. On 32 such fingers of L = 16.6 at VSG = 1.2 V, the current of the nf device read 2.5% off the 32 separate fingers at ss and at ff and equal at tt. The same subcircuits divide the mismatch draw by sqrt(l w mult). Fix: each set becomes one instance of the finger with m and mult set to the count, and the set's junction areas and perimeters shared out evenly a finger. That instance reads the same current as the separate fingers at tt, ss and ff to the printed digit, and the spread of twelve mismatch draws of the whole set is of the same size as the nf device's (0.26 to 0.28% against 0.18 to 0.24% for twelve draws of the separate fingers, at tt, ss and ff; a scratch deck outside the project). With it, `signoff sim` of the model bench read the step at mid-scale as 0.410 mV at ss_1v62_0c and 0.411 mV at ff_1v98_70c.
- Failed: LVS of the drawn trim DAC found one pfet more in the layout than in the schematic. Cause: the dummy slot that faces bit 0 in the unit array has its drain on VDD but its gate on VBT, so it is not a shorted dummy. Fix: the schematic carries the dummy as a unit with drain and source on VDD.
- Failed: the tests of the trim procedure on the model expected an offset of 6.7 mV, past the last code, to stop with "beyond the trim range", but the procedure stopped earlier with "outside the linear range". Cause: at the last code the inner neighbour reads one step further from zero, which is past the 0.25 V linear window once the residual exceeds about half a step. Both are refusals of the part; the test takes either, as the 7.5 mV cases did.
- Failed: after the shared drawing functions moved into `layout/devices.py`, the input stage's extraction differed in two capacitances by 0.1 to 0.4%. Cause: a short gate bar took one metal1 jumper instead of two, and the new threshold also caught the 1 um bars of the input stage's tail cascodes. Fix: the single jumper is kept to bars no longer than 0.81 um; the input stage's extraction is again equal to the one before, line for line.
- Failed: with `extracted =` the merged netlist in each leaf's own configuration, `make layout` in a fresh build stopped at `signoff extract`, which then reads that configuration's own netlist back instead of running Magic, and a build whose merged file was already there fed the merged netlist to tools/merge_fingers.py, which refused its nf. Fix: the leaves' own configurations sign off on Magic's extraction as written, as the input stage's did, and only `signoff/rovelle.toml` simulates the merged netlists.
- Missed, then mended: at the crossing sf_1v62_0c, `make crossings` read psrr_mismatch at 68.1 dB worst of ten trimmed samples (sample 2), with 2 of 10 below 70 dB; at the other three skews it read 78.6 dB or more (schematic for the bias and biquad, the drawn amplifier leaves extracted). The review had found 68.9 dB on one sample there before this work. The samples with the lowest PSRR are those trimmed farthest from mid-scale (codes 12, 19, 13 and 18 read 68.1 to 73.0 dB, codes 15 to 17 read 79 to 107 dB). Attempt 1 at the cause: the trim unit's current moves by 2.8% per volt of supply at that crossing (a DC sweep of the bias and one unit), which puts only about 40 uV/V on the input at four codes from mid-scale against the 316 uV/V that 70 dB allows, so the DAC is not the cause. The rest is the core's own asymmetry under mismatch, which grows with the offset that the code trims; it is not separated yet. The row holds at tt in sign-off, and the case stays in `signoff/pending`. Attempt 2 (cause found): sample 6 of that crossing, re-run in a scratch folder on the deck that the psrr bench wrote (commit d3bea5a), read 69.24 dB at code 10 and 69.26 dB at its trimmed code 13, so the trim code does not set it; at 0 C it read 69.3, 78.8 and 99.4 dB at 1.62, 1.66 and 1.80 V. An operating point at 1.62 V showed the bias's VBP branch short of headroom: the sink cascode xsink_c_casc (nfet_01v8_lvt, gate on VBN) had 29 mV from drain to source in sample 6 (VBPC 0.187 V, its source 0.159 V), 44 mV on the nominal part and 70 mV in sample 7 (114.8 dB in the same crossings run), against about 0.07 V of vdsat, so it is out of saturation and its lower device's current follows VDD through VBPC. Every PMOS tail copies that current, and the mismatch of the tails turns the common supply signal into a differential one. Sample 6 also draws 1.04 uA in that branch against 0.86 uA in sample 7: the multiplier's own mismatch sets how far VBPC falls. Not mended here: VBPC = VDD - VSG(unit) - I R_P leaves no room to lower the cascode's source without taking the lower device (31 mV over its vdsat in sample 6) out of saturation, and a lower R_P takes the margin of every PMOS tail unit. The mend belongs to the bias's rework for gain under mismatch, which resizes its mirror units and stages; that rework must hold this cascode saturated at sf_1v62_0c on every sample. The crossings run of commit 8b60f4a read 69.26 dB worst (sample 6), 1 of 10 below 70 dB. Fix, in the bias's rework: VBPC comes from a branch of its own, and the sinks of the VBP branch (cascodes on VBNC) have VBP above them, so VBPC no longer sets their headroom. `make crossings` of commit f83773b read 81.2 dB worst at sf_1v62_0c.

## Gain under mismatch and power-down

- Failed: the IA gain in the 40 dB range read a sigma of 0.348 dB over the ten fixed-seed samples at tt (`signoff sim` of the ia_ac bench with the gain_sigma row), against the row's 0.1 dB. Cause: each input tail copied the beta multiplier through three mirror stages with a sigma of 8% between them, and the core's gain moved by half of any change of the tail current, because 2/gm of the input pair was two thirds of R1_eff. Attempt 1: VBP from twelve parallel tail units with cascoded sinks, the multiplier pair at W = 128, L = 2 and the NMOS mirror at W = 4, L = 8. The ten samples then read 0.121 dB, with the multiplier current's sigma at 1.24%, the NMOS copy at 0.72%, the PMOS copy at 1.31% and the tail at 2.73% (operating points of each sample). Attempt 2: the NMOS mirror at W = 6, L = 12 read 0.095 dB, but the reference took 97 us to start at ss_1v62_0c, because the start-up branch had to charge the larger VBN gates. Fix: the core was made less dependent on gm. The input tails carry 10 uA each (ten units a side), R1 is 6.21 kOhm a half and R2 ten segments (477 kOhm), so 2/gm is under half of R1_eff and the gain moves by 0.018 dB per 1% of bias current instead of 0.040 dB. The ten samples read 0.058 dB with the bias of attempt 1 and the NMOS mirror at W = 4, L = 8.
- Failed: with the tails at 10 uA and R1_eff down from 31.4 to 23.8 kOhm, the trim step read 0.30 to 0.33 mV over eight samples (`signoff sim` of the trim bench at tt), where 0.4 mV is the design's step. Cause: a unit current at the balancing node is referred to the input through R1_eff. Fix: the bias's trim mirror is four strings of three units of the diode's own size, 4/3 of its current, and the step read 0.39 to 0.46 mV over the same eight samples.
- Failed: the first two-sample run of the montecarlo bench printed a trim step of 0.77 mV for a part whose step read 0.42 mV at every other point. Cause: the fixture read the gain that refers the search's figures to the input at mid-scale, before the search, and that part's untrimmed offset put OUT_IA on its lower rail at mid-scale, where the small-signal gain is low. The code itself was right, because the search decides on the sign of each reading. Fix: the fixture reads the gain at the kept code and scales the search's figures by it.
- Failed (bench): the first gain_pd_cycle run read -0.047 dB against the budget of 0.05 dB (sign-off run of the channel configuration at commit ce4f431's design, tt). Cause: the gain before the power-down was read in the period that starts 1 ms after power-up, as the gain rows read theirs, and there the biquad's start-up transient still adds about 0.05 dB. Two scratch runs of the same deck read 39.797 dB in that period and 39.748 dB in every later one without a power-down, and 39.750 dB 1 ms after a power-down, while the IA's own gain read 40.041 dB in every period of both runs. Fix: the period before the power-down starts 2 ms after power-up. The gain rows keep the 1 ms of settling that the specification sets, so at tt they read about 0.05 dB above the settled gain.
- Failed (bench): in the sign-off run of the channel configuration at commit ce4f431's design, the stability and loop_gain rows gave no value, because ngspice found too few nodes on the broken-loop copies of the bias in `benches/stability.sp` after the bias gained its PD pin. Fix: those two instances take PD at ground like every other bias instance. The stability bench then read 65.2 deg at ss_1v62_0c (`signoff sim`, extracted leaves).
- Failed (budget): the clean-clone `.ci/run` of commit e7b4aa3 passed every configuration but took 294.6 CPU-minutes, against the 200 allowed. Cause: most of the time goes to the channel's transistor runs. A 0.3 ms slice of the 1 kHz channel took 53.5 s of CPU with the reworked bias (twelve VBP stacks with their sinks, 194 devices) and 41.9 s with the bias of commit 35a8eaa, and the power-down cycle adds a run of 1231 s. Not mended yet. A scratch try kept one stack with mult=12 on its four devices, and it stopped the transient at its first point; this was not diagnosed. So this work stays off the main line. Mend, in three parts. (1) Each set of equal parallel units in the bias became one kit instance with m and mult set to its count, the units of a stack sharing their middle node, which leaves 59 MOS devices against 159. The kit divides each instance's mismatch by the square root of l w mult, so a set keeps the spread of its separate units. At tt the 40 dB channel run took 434 s of analysis against 551 s, with the gain moved from 39.797264 to 39.797261 dB, and gain_sigma read 0.062 dB over the ten samples (`signoff sim` of the ia_ac bench, input stage extracted). The mismatch draws differ from the separate units', so the sampled figures of the rovelle rows moved; the CI run gives them. (2) The fixture alters its sources for each setting, where it used to alter a parameter and reset, which re-read the kit's models (about 0.6 s each time). A trim run at tt read the same codes and offsets to the printed digit in 4.3 s against 7.7 s. (3) XSPICE lowers trtol from 7 to 1 in any deck with code models, and the channel deck now sets xtrtol=7. Runs at tt in both ranges of the 1 kHz band took 330 s of analysis against 418 s, and read 39.797 and 51.820 dB against 39.797 and 51.821 dB, with VREF's error unchanged at 0.023 mV. The 150 Hz run at tt took 1911 s against 2168 s and read 51.257 dB in both. Tried and not used, each on the same two runs: `.option bypass=1` (302 s, but the gains moved by +0.10 and +0.17 dB and VREF's error to 0.30 mV), chgtol=1e-11 (351 s, no faster), and a master clock drawn as a smooth tanh of a sine without breakpoints (52 s, but the time steps passed over clock edges and the gain read 23.8 dB). On the biquad's block bench, KLU with chgtol=1e-12 took 95 s against 122 s at tt but moved the droop from -0.263 to -0.306 dB and Q from 0.708 to 0.699, so that bench keeps the defaults.
- Failed (time-out): the clean-clone `.ci/run` of commit b87f884 failed the eeg_gain row, because the 150 Hz channel run had not finished after the bench's 90 minutes. Every other row was met, every fault caught and every leaf configuration passed. The run took 6319 s and 497 CPU-minutes (29,528 s user and 296 s system) on an 8-core machine. Cause: that machine ran the same deck far slower than the machine of the earlier runs. A 0.3 ms slice of the 1 kHz channel deck of commit e7b4aa3 took 131.6 s of analysis on it, idle, against 53.5 s before, and each 1 kHz channel run took 1105 to 1199 s. The agreement bench's six channel runs, which repeat the gain rows' runs, took another 6849 s. Fix: the channel bench is a command that runs the channel deck as the agreement bench does, and both take each run from a folder that the benches of one sign-off run share, keyed by a digest of what it simulates, so each of the six 1 kHz runs is simulated once. The channel bench's time-out is 150 minutes. Since then the channel bench prints the model's gain error itself, so the agreement row reads the gain rows' runs and no bench shares a run with another.
- Over budget as measured (not mended, calibrated): the clean-clone `.ci/run` of commit b801d69 passed every configuration (SIGNOFF PASS in all five) in 5834 s and 371.5 CPU-minutes (22,038 s user and 252 s system) on an 8-core machine, against the budget of 200. The channel configuration simulated eight channel runs instead of fourteen (six 1 kHz runs of 1243 to 1333 s, the power-down cycle 2125 s, the 150 Hz run 5006 s; 247 CPU-minutes). Cause of the excess: the machine. A 0.3 ms slice of the 1 kHz channel deck at tt took 91.3 s of analysis on that machine with the main line's bias (41.9 s on the machine of the main line's 148.6 CPU-minutes), 111.8 s with the bias of commit e7b4aa3 (53.5 s there) and 68.2 s with the merged bias of b801d69, each with two other runs beside it; with eight runs beside it the e7b4aa3 slice took 194.7 s. The main line's own clean-clone `.ci/run` of commit 35a8eaa, started on the same machine when this one ended, took 6391 s and 536.2 CPU-minutes (31,885 s user and 284 s system) and failed: its 150 Hz channel run had not finished after its bench's 90 minutes, so eeg_gain gave no value, and the four leaf configurations passed. It took 1575 to 1695 s for each of its 1 kHz channel runs, against 1243 to 1333 s in the run of b801d69, and it simulates twelve of them (six for the gain rows and six again for the agreement bench). On the same machine the CI of b801d69 thus took 31% less CPU than the main line's, which is itself a lower bound, since that run stopped its 150 Hz run at 5400 s. Scaled by the main line's 536.2 against its 148.6 CPU-minutes on the other machine, that run would take about 103 CPU-minutes there; that figure is an estimate, not a measurement. So the budget is read against the main line's cost on the same machine, and b801d69 with its records lands on the main line.

## Drawing the bias, the biquad's capacitors and switches, and the phase buffer

- Failed: the first DRC of the drawn biquad capacitors and switches (`signoff run signoff/rovelle_biquad_sc.toml`) found 32 violations of capm.2b_a (metal3 within 1.2 um of a bottom plate) and 96 of capm.11 (metal3 within 1.34 um of a MIM). Cause: the metal3 piece under each unit's top-plate post ended 1.08 um below the plate, and the next row's metal3 started 1.2 um above the row below. Fix: the first metal2 line of a row sits 3.5 um under its plates (1.98 um from the piece to the plate) and rows are 1.0 um further apart; drc and lvs then passed.
- Failed: with the biquad's capacitors and switches first drawn, the biquad's block transient at tt read Q = 0.741 and a gain at 500 Hz of -0.108 dB, against 0.707 and -0.265 dB with the same leaf as schematic and everything else alike (`signoff sim` of the biquad bench on two scratch configurations that differ only in that leaf), and the model's fit lost 3% of a_input and gained 2% of a_couple. Cause: the metal2 lines under each row of units ran the first integrator's nets beside the second's, so Magic's extraction held 21 fF from INT1 to SUM2 and 19 fF from OUT to SUM1, each a fifth of a unit, coupled straight into a summing node, and the trunks put SUM1 beside SUM2 (17 fF). Fix: an order for the lines and the trunks, in which each summing node lies only beside its own integrator's output, its top-plate node and quiet nets, with VSS shields between the two integrators' nets and the driven bottom plates. The couplings fell to 2.3, 3.1 and 6.4 fF, and the same bench read Q = 0.711 and -0.264 dB; the model's corner moved from 999.6 to 987.7 Hz at tt, because every unit also carries 5 to 8 fF of fringe between its plates.
- Failed: the first extraction of the drawn bias did not match its schematic: VDD and VREF_RAW were shorted. Cause: the shared MIM drawing in `layout/devices.py` laid the two metal2 bands of every MIM on the same two rows, which was harmless with one MIM a block (ota, divider) and joined the VREF capacitor's top plate to the compensation capacitor's with two. Fix: each MIM has two bands of its own; the ota's and the divider's layouts, with one MIM each, draw the same bands as before. `tests/test_layout.py` checks that two MIMs get four band rows.
- Moved, not mended (fault): with the bias extracted, the fault `startup_branch_cut` (the start-up pull-up's source on an open net, in the layout and the schematic alike) no longer fails the startup row: the multiplier leaves its zero-current state during both supply ramps even with the branch cut, in 23.6, 35.0 and 12.6 us at tt, ss_1v62_0c and ff_1v98_70c (`signoff sim signoff/rovelle_bias.toml startup` on the patched copy). The release from power-down starts from gates that PD held at the rails and does not start without the branch: t_wake_us read 300 (the end of the run) at tt and ss_1v62_0c and 178 to 179 us at ff_1v98_70c. The fault is therefore declared on the wake_up row of the same bench, which runs at every corner with the same limit. Why the ramps start the drawn bias and did not start the schematic was not separated; the likely path is the ramp's coupling through the capacitance of the 144 pair fingers and the extracted wiring.
- Slower (measured before the layout keys went in): a 1 ms slice of the 150 Hz channel run (1.8 V, 52 dB range, tt, one thread) took 202 s with every leaf extracted against 148 s with the bias, biquad and phase buffer as schematics, run side by side on this machine. Swapping one leaf back to its schematic at a time read 170 s (bias schematic), 209 s (biquad capacitors schematic) and 205 s (phase buffer schematic), so the bias's extraction held most of it. Its merged netlist still held 25 separate pnp units, and 7 transistors and 14 resistors with every pin on one net (the dummies that end its strips and arrays; the biquad's capacitor array had 32 such MIMs). Fix: `tools/merge_fingers.py` joins parallel units of a kit bipolar cell into one instance with m and mult (as the schematic writes Q2), and leaves out transistors with all four pins on one net, resistors with both ends and the body on one net and MIMs with both plates on one net, which carry no current and no charge. The slice then took 175.5 s against 142.1 s (1.24 times), and 266.7 s against 214.4 s in a second pair under more load (1.24 times); the model bench's figures at tt did not move in their fifth digit. Not mended further: the remaining quarter was not separated (the bias's 48 resistor segments, each with its head, and its wiring capacitance are the candidates).
- Larger than needed (first draw): the first drawn bias measured 413.7 by 444.6 um (183,940 um2), because its eighteen VBT fingers at L = 16 sat in one strip beside the power-down switches and set the width of the whole block. Fix: VBT in three rows of six, and the bandgap sources and the amplifier load in rows of their own: 250.5 by 470.8 um (117,930 um2), drc and lvs passed again.
- Stale (test patch): `tests/faults/ia_core_r1_contact.patch` still carried the context of the input stage's R2 layout from before the gain rework, and signoff applied it with a fuzz of one line. Its context is written again from the present script; its change is the same.
- Missed (open, attempt 1): in the clean-clone `.ci/run` of commit 2842952, with every leaf extracted, the model_agreement row read 0.120, 0.241 and 0.226 dB at tt, ss_1v62_0c and ff_1v98_70c against at most 0.2 dB; every other row was met, every fault caught and every leaf configuration passed. The transistors did not move (gain_40 39.69 to 39.90 dB against 39.70 to 39.92 before); the model did (39.45 dB against 39.69 at ss_1v62_0c in the 40 dB range). The model takes the biquad's charge ratios from a least-squares fit of the extracted leaf's block transient (10 kOhm source, ideal phase pulses), and that fit reads a_input at 0.976 of a_feedback at ss_1v62_0c and 0.990 at tt, where the schematic read 1.008; raising a_input to 0.04385 in the parameter file raises the model's gain at ss by 0.18 dB. The biquad bench's own block transient with the same source and phases reads the 500 Hz gain at -0.256 to -0.268 dB, as on the schematic, so the fit's four-ratio form, not the circuit, loses the gain. Refitting the same samples with the input read anywhere from 4.0 to 5.5 master cycles gives the same ratio, and adding the previous period's OUT as a fifth term gives 0.990 (its coefficient -0.0074). Cause not found. The row stays in `signoff/pending` with its figures.
- Missed (open, attempt 2, diagnosis only): the model bench at ss_1v62_0c on copies of the biquad leaf's merged extraction with some of Magic's capacitors taken out (`signoff sim` on scratch configurations, the rest as in CI) read a_input over a_feedback as 0.976 with every capacitor, 0.9935 with only the capacitors to VSS, VDD and VREF, 0.991 without any coupling of IN, in_bottom or feedback_bottom to a signal net, and 0.984 without just the 10.8 fF from in_bottom to feedback_bottom and the 4.8 fF from IN to feedback_bottom; the leaf as schematic read 1.000 there. With the bench's 10 kOhm source at 100 Ohm it read 0.971, so the source is not the cause. The couplings of the input side explain about a third of the loss; the rest was not separated, and no change was made.
- Over budget as measured (not mended): the clean-clone `.ci/run` of commit b88bff8 ended with exit 0 (every leaf configuration SIGNOFF PASS, the channel's SIGNOFF OPEN with model_agreement pending) in 6978 s and 449.8 CPU-minutes, with two diagnostic runs beside it for its first 30 minutes; the same design alone (commit 2842952) took 5064 s and 324.2 CPU-minutes, against the budget of 200. Cause: every channel run now simulates seven extracted leaves (a 1 ms slice of the 150 Hz run 1.24 times as long), on a machine about 2.2 times slower than the budget's. The README gives the figures.
- Failed (lock): the clean-clone `.ci/run` of commit f75584e failed the lock check of every configuration, because the locked limits of the channel now read model_agreement from the channel bench (`channel.gain_err_db` at the gain rows' conditions) while `signoff/rovelle.limits.toml` still read it from the agreement bench. Fix (commit acc6e1e): the locked file, and the channel bench prints the model's gain and its error beside its own gain; the agreement bench and the folder of channel runs that the two benches shared are gone. The clean-clone run of commit acc6e1e passed the lock check in every configuration.
- Over budget as measured (not mended): that run took 419.1 CPU-minutes, against 269.9 (60% of the run of commit b88bff8), and its 150 Hz channel run 4999 s. The channel deck still drives the master clock as an analog pulse into the phase buffer's CLK pin, not as XSPICE events into the logic; that change is not made, and no run here has measured what it would save.
