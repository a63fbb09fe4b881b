# Rovelle datasheet

Rovelle is a biopotential input channel on SKY130 for a wearable ECG and EEG sensor chip. It takes an AC-coupled electrode pair at a 0.6 V common mode, amplifies it by 40 or 52 dB in a current-balancing instrumentation amplifier (IA), and band-limits it to 150 Hz or 1 kHz in a switched-capacitor Butterworth biquad. A 5-bit current DAC trims the IA offset in production. The channel runs from one 1.62 to 1.98 V supply over 0 to 70 C and needs a 1.2 MHz master clock.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the clock logic is SystemVerilog. Every analog leaf is drawn: the IA's input stage, the ota (the balancing amplifier, both biquad integrators and the reference buffer are instances of it), the gain divider, the trim DAC, the bias, the biquad's capacitors and switches and the phase buffer. Every row that holds them simulates their extractions, and only the parents (rovelle_ia, rovelle_biquad, rovelle_top) carry estimated wire loads. A real-number SystemVerilog model of the whole channel, whose parameters come from block simulations at each corner, gives the filter corners and carries the records that are too long for transistors.

## Block diagram

The drawing is in the opening section of the project readme. In words, the signal path is as follows.

- The electrodes are coupled off chip at 0.5 Hz and biased to 0.6 V, and reach INP and INN.
- The IA core holds an input pair (M1, M2, gates on INP and INN) with R1 between their sources, and a feedback pair (M3, M4, gates on FB and VREF) with R2 between theirs. Both pairs are pfet_01v8_lvt in weak inversion on high-swing cascode tails. Each input device has a wide cascode with its gate on the same input, so its V_SD follows the input and does not depend on the balancing nodes.
- A two-stage Miller OTA drives OUT_IA until the drain currents of the two pairs balance at BALP and BALN. The core gain is then (R2 + 2/gm_fb)/(R1 + 2/gm_in), about 25.1. Each input tail carries 10 uA, so 2/gm_in (11.4 kOhm) is under half of R1 + 2/gm_in, and the gain moves by 0.018 dB for 1% of bias current.
- A res_high_po string from OUT_IA to VREF feeds FB from its 1/4 tap (40 dB) or its 1/16 tap (52 dB), chosen by GAIN.
- The trim DAC steers 31 unit currents between BALP and BALN.
- The biquad (two more OTAs of the same design, cap_mim_m3_1 capacitors, bottom-plate transmission-gate switches) filters OUT_IA onto OUT. It is clocked at 100 times its corner.
- A beta multiplier with a start-up branch biases every block. A bandgap core beside it makes VREF_RAW, which a unity-gain OTA buffers to VREF, and the flat reference current for the trim DAC.
- The clock logic divides CLK by 80 or 12 and makes the non-overlapping phases, which the phase buffer drives onto the switch gates.

The IA is non-inverting from INP - INN to OUT_IA - VREF, and so is the biquad in its passband.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | one supply for analog and logic |
| VSS | supply | 0 V | ground |
| INP, INN | input | 0.6 V common mode, AC-coupled off chip | electrode pair |
| OUT | output | VREF +/- 0.3 V | biquad output, for a 2 pF load (later the ADC) |
| OUT_IA | output | VREF +/- 0.3 V | IA output, for trim and test |
| VREF | output | 0.6 V +/- 3% | analog ground of the IA and biquad, for the ADC |
| CLK | input | CMOS, 1.2 MHz | master clock |
| RST_N | input | CMOS | asynchronous reset, active low |
| BAND | input | CMOS | 0 selects the 150 Hz band, 1 the 1 kHz band |
| PD | input | CMOS | power-down, active high: the bias, every amplifier and the clock logic stop, and CLK is gated off at the phase buffer |
| GAIN | input | CMOS | 0 selects 40 dB, 1 selects 52 dB |
| TRIM[4:0] | input | CMOS | offset trim code |

Note that the transistor-level top cell (rovelle_top) stops at the clock logic. It brings out the buffered clock CLKI and takes the logic's phases P1, P2, P1E and P2E, because the logic runs as SystemVerilog in the channel testbench and as synthesised kit cells in the supply testbench. RST_N and BAND are pins of the logic, and PD goes to both, to rovelle_top for the bias and the phase buffer and to the logic for its reset.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Input common mode | 0.6 V, set by the off-chip bias resistors |
| Electrode coupling | 0.5 Hz high-pass off chip (100 nF and 3.18 MOhm in the testbenches) |
| Electrode source impedance | 10 kOhm each, balanced, in the testbenches |
| Differential input for +/- 0.3 V at OUT_IA | +/- 3 mV in the 40 dB range, +/- 0.75 mV in the 52 dB range |
| CLK | 1.2 MHz, CMOS levels |
| Load on OUT | 2 pF |
| Load on OUT_IA | the biquad input, about 2 pF |

Sign-off runs the typical corner (tt, 1.8 V, 27 C) and two extremes: ss_1v62_0c (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_1v98_70c (ff, 1.98 V, 70 C, resistors and capacitors low).

## Ranges and bands

| GAIN | Range | FB tap | IA gain at 500 Hz, tt | Channel gain at 500 Hz, tt |
|---|---|---|---|---|
| 0 | 40 dB | 1/4 | 40.01 dB | 39.80 dB |
| 1 | 52 dB | 1/16 | 52.04 dB | 51.82 dB |

The IA gains come from the ia_ac bench at tt in the sign-off run below and the channel gains from the same run, with the drawn amplifier leaves extracted.

The channel figure includes the biquad's droop of 0.26 dB at 500 Hz in the 1 kHz band.

| BAND | Band | Division of CLK | Sample rate | Use |
|---|---|---|---|---|
| 0 | 150 Hz | 80 | 15 kHz | EEG, with the 52 dB range |
| 1 | 1 kHz | 12 | 100 kHz | ECG and EMG, with the 40 dB range |

The biquad runs at 100 times its corner in both bands, so one set of capacitor ratios serves both. In each clock period ph1 and ph2 last just under half, with one master cycle (833 ns) between them, and the early phases fall one master cycle ahead. A BAND change takes effect at the end of the current period. RST_N low drives every phase low at once, and the first period after its release is whole.

## Offset trim

The trim DAC corrects the input offset by (code - 15.5) steps, with a step of 0.4 mV referred to the input. A larger code steers more units to BALP, which lowers OUT_IA. Codes 15 and 16 are therefore -0.5 and +0.5 steps, and the correction spans +/- 6.2 mV, so an offset within +/- 6.4 mV is brought to at most half a step. The unit current comes from the bandgap core rather than the beta multiplier, so the step is designed to hold within 3% from 0 to 70 C.

Production trim (trim/rovelle_trim.py) runs once per part at 1.8 V and 27 C, in the 52 dB range:

1. Five successive-approximation decisions, most significant bit first, on the sign of OUT_IA - VREF. A bit is kept while the output stays above VREF with it set.
2. OUT_IA - VREF is read at the final code and at its neighbour on the other side of zero. One step is 160 mV at the output, so both readings fall in the linear range, and the procedure requires them within +/- 0.25 V of VREF.
3. The code with the smaller reading is kept. The difference of the two readings is the step of that part.
4. The offset before trim is reported. It is the remaining error less the correction of the kept code, both referred to the input.

The search stops with an error, rather than keeping a code, when a reading is missing or not a number, when the two final readings do not straddle zero, or when the offset lies beyond the trim range. The kept code is then held while supply and temperature move. An untrimmed part can rail OUT_IA in the 52 dB range, which the sign-only search tolerates.

On a tester, the procedure is called as `rovelle_trim.search(read, rising=False, gain=G)`. `read(code)` sets TRIM[4:0], waits for OUT_IA to settle and returns OUT_IA - VREF in volts (averaged over a few ms to remove noise). `rising=False` says that a larger code lowers OUT_IA. G is the part's 52 dB gain in V/V, measured or taken as 398; without it the step is taken as 0.4 mV. The result holds the code to program, the offset left and the offset before trim, both referred to the input, and the step. Each part takes seven reads.

| Read | Code | Use |
|---|---|---|
| 1 to 5 | 16, then each lower bit set in turn | sign of OUT_IA - VREF, one decision each |
| 6 | the code after five decisions | residual, must be within +/- 0.25 V |
| 7 | its neighbour across zero | residual of the other side, and the step |

The procedure was tested on the model (`trim/model_part.py` runs it in Icarus, `tests/test_trim_model.py`, with a step of 0.41 mV) with planted offsets of +2.7, -2.7, +5.15, -4.4, +0.93, -0.21, +6.1 and -6.1 mV. Each part was brought within half a step, and the reported offset before trim was within 20 uV of the planted one. At the ends of the range, +6.3 and -6.3 mV end at codes 31 and 0 within half a step, and the code is kept. Offsets of +6.7, -6.7, +7.5 and -7.5 mV stop with an error, and so does a garbled reading (not a number, a string, or none). On transistors, a part with +6.3 or -6.3 mV planted on the electrode bias was trimmed at 1.8 V and 27 C and read at the corner's own supply and temperature (`signoff sim` of the trim bench with `--planted-offset-mv`, the drawn amplifier leaves extracted, commit beb1b65): codes 31 and 0 with 0.21 mV left at tt, 31 and 0 with 0.18 mV at ff_1v98_70c, and 30 and 1 with 0.24 mV at ss_1v62_0c, where the step is 0.42 mV. The plot below is the same procedure on the model with the parameters that the model bench found at tt in the sign-off run named under Electrical characteristics.

![Offset after trim against the offset before trim, on the model](img/trim_transfer.png)

## Power-down

PD high switches the channel off while VDD stays up. The bias takes every gate node of its beta multiplier, its mirrors and the bandgap core to the rail that turns the device off, so every bias, amplifier and reference current stops, and a series PMOS on PD cuts the start-up branch's pull-up from the multiplier's gate node. The phase buffer's first gate is a NOR of CLK and PD, so the master clock can keep running for the rest of the chip while the phase drivers and the clock logic stand still, and PD holds the clock logic in reset. Every phase falls at once when PD rises.

Releasing PD is a start-up with the supply already up. The start-up branch restarts the multiplier and the bandgap core, and the clock logic leaves reset two master cycles after PD falls, so its first period is whole. The trim code and GAIN and BAND are inputs and are kept through power-down, so no step of the trim has to be repeated.

| Parameter | Conditions | Limit | Value | Unit | Source |
|---|---|---|---|---|---|
| Supply current in power-down | PD high, CLK running at 1.2 MHz, logic as kit cells, tt, 27 C | at most 0.1 | 0.0047 | uA | row pd_current |
| Supply current in power-down, fast and hot | as above, ff_1v98_70c | at most 1 | 0.42 | uA | row pd_current_hot |
| Wake-up time | from PD low until VREF is within 10% of 0.6 V and the bias current within 10% of its final value, core amplifier offset of each sign, every corner | at most 100 | 28.7 worst (tt), 8.7 best (ff_1v98_70c) | us | row wake_up |
| Gain change after a power-down | 200 us of PD, then the channel gain at 500 Hz in the 1 kHz band, 40 dB range, tt, against the gain before it | within +/- 0.05 | +0.0049 | dB | row gain_pd_cycle |

The figures come from the sign-off run named under Electrical characteristics (transistors, every leaf extracted). The model does not model the wake-up: in power-down its outputs are zero and its integrators are cleared.

## Drawn input stage

The IA's input stage (rovelle_ia_core) is drawn by `layout/rovelle_ia_core.py`, a gdstk script, and the schematic carries exactly the fingers that the layout draws. It measures 207.8 by 386.9 um (80,408 um2), from the lvs figure of `signoff run signoff/rovelle_ia_core.toml`.

![Layout of the input stage](img/ia_core_layout.png)

- The input pair is a cross quad of 20-finger blocks, and its cascodes sit in four rows of 25-finger blocks in M1c M2c M2c M1c order, mirrored from row to row.
- The feedback pair is drawn M3 M4 M4 M3, and the sinks in four rows of 32-finger blocks that alternate M5 M6 and M6 M5.
- Every array has a dummy gate at each end, tied to its end diffusion.
- Each pair device and each cascode block has its own n-well, tied to its source (pairs) or drain (cascodes), with tap strips above and below. The tails share one n-well at VDD, interdigitated unit by unit.
- R1's halves and R_S are ABBA with dummies. R2's 10 segments are spread through R_AB's 42, so both have one centroid. R2 and R_AB are 0.36 um wide, because Magic extracts a 0.35 um resistor as the kit's fixed-width model, which reads 14% higher and makes no noise in .noise.

In the clean-clone `.ci/run` of commit b88bff8, `signoff run signoff/rovelle_ia_core.toml` ended in SIGNOFF PASS: the drawn stage passed the kit's KLayout DRC and Magic's full rules with no error, matched its schematic in LVS, and its noise row read 1.10 to 1.20 uVrms (at most 5) on Magic's capacitance-only extraction at the three corners, the other blocks as schematic; the layout fault `ia_core_r1_contact` (one R1 contact on the other half's net) was caught by lvs. That extraction, with its parallel fingers merged, is what the noise, CMRR, PSRR, trim, stability, recovery and channel rows of `signoff/rovelle.toml` simulate.

## Drawn amplifier leaves

The balancing ota, the gain divider and the trim DAC are drawn too, each by a short gdstk script in `layout/` that shares its device-drawing functions with the input stage's script (`layout/devices.py`). Each schematic carries the fingers that its layout draws. Every res_high_po is 0.36 um wide, and every MIM capacitor has its bottom plate on the driven node. The sizes and areas below are the lvs figures of each leaf's own configuration in the CI run named under Electrical characteristics.

| Leaf | Size (um) | Area (um2) | Matching |
|---|---|---|---|
| rovelle_ia_core | 207.8 x 386.9 | 80,408 | see above |
| rovelle_ota | 116.0 x 109.4 | 12,686 | input pair ABBA with dummies, each finger in an n-well on the tail; mirror load ABBA on one diffusion; second-stage units on the strip of the tail unit that they copy; Miller MIM above the nulling resistor |
| rovelle_gain_div | 48.2 x 121.8 | 5,869 | sixteen units as 32 straight halves in one row between dummies; unit 1, units 2 to 4 and units 5 to 16 each symmetric about the row's centre, so a linear gradient moves neither tap; tap switches; Miller MIM |
| rovelle_trim_dac | 334.3 x 86.5 | 28,913 | 31 units and a dummy as 32 slots of two fingers in four rows; each slot has its mirror image through the array's centre on the same bit, so every bit's units share one centre (bit 0 faces the dummy); steering pairs and bit inverters below |

![Layout of the balancing ota](img/ota_layout.png)

![Layout of the gain divider](img/gain_div_layout.png)

![Layout of the trim DAC](img/trim_dac_layout.png)

Each leaf has its own configuration of kind analog (`signoff/rovelle_ota.toml`, `signoff/rovelle_gain_div.toml`, `signoff/rovelle_trim_dac.toml`): drc, lvs and pex, and one row on Magic's extraction of the leaf as written, with the other blocks as schematic. The channel's configuration simulates the same extractions with their parallel fingers merged. The ota and the divider hold the stability row, and the trim DAC the offset after trim over eight mismatch samples. In the CI run named under Electrical characteristics all three ended in SIGNOFF PASS: the stability row read 62.74 deg worst (ss_1v62_0c, the bandgap loop, cut from the drawn bias's extraction) with the ota extracted and with the divider extracted, and the offset after trim 0.189 mV worst (tt, 70 C, 1.62 V) with the trim DAC extracted.

## Drawn bias, biquad capacitors and switches, and phase buffer

The last three analog leaves are drawn the same way: the bias with its bandgap core and power-down devices (`layout/rovelle_bias.py`), the biquad's capacitors and switches, which are a leaf of their own, rovelle_biquad_sc, under rovelle_biquad with its two integrator otas (`layout/rovelle_biquad_sc.py`), and the phase buffer with its PD gate (`layout/rovelle_phase_buf.py`). Each schematic carries the fingers and resistor segments that its layout draws, and none carries estimated wire loads. Sizes and areas are the lvs figures of each leaf's own configuration in the CI run named under Electrical characteristics.

| Leaf | Size (um) | Area (um2) | Matching |
|---|---|---|---|
| rovelle_bias | 250.5 x 470.8 | 117,930 | beta-multiplier pair as nine blocks of sixteen fingers (W = 8, L = 2), the unit device in the centre on an n-well at VDD and the K = 8 device's eight blocks around it on n-wells at their common source; the multiplier's NMOS diode and its copy at the two ends of one strip with the twelve VBP-branch sinks between them; VBP's twelve units on one strip beside the VBPC diode; the bandgap sources in drain-sharing pairs ordered O A B A B B A B A O, so both core branches and the output share the strip's centre; the core amplifier's pair ABBA and its load D L L D; R2's halves interleaved segment by segment, R1, R_OUT, R_B, R_CA, R_C and R_P in straight 0.36 um segments with dummies; the 1:24 pnp array as 5 x 5 of the kit's fixed cell, read from the kit's GDS at build time, Q1 in the centre; the VREF and compensation MIMs |
| rovelle_biquad_sc | 113.4 x 160.3 | 18,178 | 38 unit and fractional MIMs in five rows of eight inside a ring of 30 dummies; every slot's image through the array's centre holds the same capacitor, so both integrating capacitors have their centre there, and the four switched units and the two fractions sit in the middle pairs beside it; bottom plates on the driven nodes; each summing node's metal2 lines and trunk lie only beside its own integrator's output, its top-plate node and VSS shields; the twelve transmission gates in an nfet and a pfet row below |
| rovelle_phase_buf | 76.8 x 90.0 | 6,920 | the clock NOR and five chains in two pairs of rows; each line driver beside its complement with the same sizes and the same route to its trunk |

![Layout of the bias and bandgap core](img/bias_layout.png)

![Layout of the biquad's capacitors and switches](img/biquad_sc_layout.png)

![Layout of the phase buffer](img/phase_buf_layout.png)

Each res_high_po of the bias is a chain of equal straight segments 0.36 um wide (R_B 2, R_CA 4, R_C 2, R_P 2, R1 2, each R2 half 12, R_OUT 12), and each segment's l is set so that the chain keeps the value of the one resistor it replaces at tt, since every segment adds a head of about 702 Ohm. The multiplier pair, whose former single 128 um fingers no layout could hold, is sixteen fingers of 8 um a block; with these fingers and segments the schematic's IA gain at tt read 40.0102 dB against 40.0100 dB before (ia_ac bench, `signoff sim`, schematic bias).

Each leaf has its configuration of kind analog (`signoff/rovelle_bias.toml`, `signoff/rovelle_biquad_sc.toml`, `signoff/rovelle_phase_buf.toml`): drc, lvs and pex, and its row on Magic's extraction as written, with the other blocks as schematic. In the CI run named under Electrical characteristics: the bias's startup row read 23.0 us worst (ss_1v62_0c, at most 100); the biquad leaf's filter_corner_1k row read 981.2 to 984.8 Hz (950 to 1050); the phase buffer's filter_corner_1k row read 1000.3 to 1003.1 Hz (950 to 1050). The channel's configuration simulates the same extractions with parallel fingers and pnp units merged and the dummies left out, and the stability bench cuts the bandgap loop from the bias's merged extraction.

## Channel model

`model/rovelle_channel.sv` models the channel in real-number SystemVerilog. It holds its own instance of the clock logic, so its biquad runs on the same phases as the circuit and its corner follows the clock division.

- Amplifier: OUT_IA - VREF = u + a2 u^2 + a3 u^3, clipped at the measured swing, with u = G (vin + v_noise + V_os - (code - 15.5) V_step). The closed-loop gain is G = G_core D / (1 + 1/T), where D is the string's tap (4 or 16) and T the balancing loop's gain, four times larger in the 40 dB range than in the 52 dB range.
- Noise: input-referred, drawn at the biquad's sample rate from a fixed seed. A white part and a bank of one-pole filters, three a decade from 0.01 Hz, give the density e_w^2 (1 + f_c / f) of the amplifier's .noise. The white part is limited to half the sample rate and is not folded.
- Biquad: at the fall of ph1e the input and the first integrator are sampled, and at the fall of ph2e both integrators move at once, OUT(n) = (OUT(n-1) + a_c int1(n-1)) / (1 + a_d) and int1(n) = int1(n-1) + a_in IN(n) - a_fb OUT(n). The feedback and damping capacitors see the final OUT of the same ph2, so those two paths have no delay.

The parameter file is plain text, one name and value a line. The model bench (`benches/model.py`) writes it at each corner from block simulations through signoff's models and netlists, with the input stage extracted.

| Parameter | Block simulation | tt value |
|---|---|---|
| G_core, T | .ac gain at 500 Hz from the electrodes to OUT_IA in both ranges, solved for the core ratio and the loop gain | 25.04, 494 (53.9 dB; 53.5 dB at ss_1v62_0c and 51.9 dB at ff_1v98_70c) |
| V_step, V_os | operating point at codes 15 and 16, 52 dB range | 0.405 mV (0.407 at ss_1v62_0c, 0.399 at ff_1v98_70c), 0.001 mV |
| a2, a3, swing | DC sweep of an input offset from -0.4 to +0.8 mV, and +/- 5 mV for the rails | 3.7e-5 /V, 5.8e-4 /V^2, -0.59 to +1.18 V |
| e_w, f_c | .noise of the amplifier with its bias, 0.5 Hz to 10 kHz, fitted in relative error | 27.9 nV/rtHz, 267 Hz |
| a_in, a_fb, a_c, a_d | transient of the biquad with its phase drivers, 700 Hz tone, both integrators sampled once a period and fitted to the difference equations (largest misfit 0.7% of a step at tt) | 0.04343, 0.04385, 0.09041, 0.09042 |

The tt values are from the model bench at tt in the sign-off run named under Electrical characteristics, with every leaf extracted. The drawn capacitor ratios would give 0.04441 for the first pair and 0.09293 for the second. The filter corners are found by tones through the model with its noise off, by bisection in frequency against the gain at a twentieth of the corner.

| Parameter | Limit | Value | Unit | Source |
|---|---|---|---|---|
| Filter -3 dB corner, 150 Hz band | 142.5 to 157.5 | 147.77 to 148.49 | Hz | row filter_corner_150, model from block simulations at every corner |
| Filter -3 dB corner, 1 kHz band | 950 to 1050 | 985.6 to 990.1 | Hz | row filter_corner_1k, model from block simulations at every corner |
| Model gain against transistors | at most 0.2 | 0.120 (tt), 0.241 (ss_1v62_0c, missed), 0.226 (ff_1v98_70c, missed) | dB | row model_agreement, pending, 500 Hz, 1 kHz band, both ranges, every corner |
| Trim step | reported | 0.399 (ff_1v98_70c) to 0.407 (ss_1v62_0c) | mV | trim_step_mv of the model bench, every corner |

In each run without a power-down cycle, the channel bench (`benches/channel.py`) also repeats the model's block simulations at its corner, runs the model at the run's tone, band and range with the channel deck's timing (1 ms of settling in the 1 kHz band, one period, 2 mV and 0.5 mV inputs), and prints the model's gain and its difference from the transistors' gain; the row takes the larger difference of the two ranges. All values are from the sign-off run named under Electrical characteristics, in which a separate agreement bench made the same comparison on the same channel runs.

![Channel gain against frequency from the model, with the transistor points](img/channel_gain.png)

Gain from the electrodes to OUT - VREF in both bands and both ranges, from tones through the model with the parameters that the model's block simulations found at tt in the sign-off run, and the whole circuit on transistors at tt in the same run (500 Hz in both ranges of the 1 kHz band, 100 Hz in the 150 Hz band).

Records too long for CI (seconds of a synthetic ECG, noise spectra, linearity) run on the model with `make records`, which writes its results to the records note in this folder.

## Clock logic

| Port | Direction | Function |
|---|---|---|
| clk | input | master clock, 1.2 MHz |
| rst_n | input | asynchronous reset, active low |
| pd | input | power-down, active high: clears two release flip-flops at once, and the logic stays in reset until the second of them sets, two master cycles after pd falls |
| band | input | 0 divides by 80 (150 Hz band), 1 by 12 (1 kHz band), taken at the end of a period |
| ph1, ph2 | output | non-overlapping phases, each period/2 - 1 master cycles, one cycle apart |
| ph1e, ph2e | output | early phases, rise with ph1 and ph2 and fall one master cycle sooner |

The self-checking testbench (`benches/logic_tb.sv`, run by `benches/logic.py`) checks, in both bands, every period length, every phase width, the non-overlap and the order of the early phases at every edge, band changes requested in each phase (each taken at the end of its period), and reset and power-down each asserted in the middle of ph1 and of ph2, where every phase must fall at once and the first period after release must be whole. It also runs tones through the model with its drawn parameters and holds the gain to an ideal two-pole Butterworth at the band's corner (0.15 dB at fc/10 and fc/2, 0.3 dB at fc, 0.6 dB at 2 fc). The reset test (`benches/logic_reset_tb.sv`) counts outputs that are X or Z, or NaN on the model's outputs, at every master cycle after reset is released, and again after a power-down in the middle of ph2.

`flow/run.py` takes the clock logic through the stock OpenROAD flow for sky130hd (`flow/config.mk`, CORNERS slow and fast, with the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty), then times the routed design at each corner alone, with its own extracted parasitics and a 5% derate (late 1.05, early 0.95).

| Figure | Limit | Value | Unit | Source |
|---|---|---|---|---|
| Testbench failures | 0 | 0 | | row logic_bench |
| Unknown outputs after reset | 0 | 0 | | row logic_reset |
| Routing and antenna violations | 0 | 0 | | row flow_violations |
| Worst setup slack, slow and fast | at least 0 | 664.55 (slow 664.55, fast 665.89) | ns | row flow_setup_slack |
| Worst hold slack, slow and fast | at least 0 | 0.132 (slow 0.393, fast 0.132) | ns | row flow_hold_slack |

Synthesis gives 67 cells (691 um2), and the routed block uses 903 um2 of a 60 by 60 um die at 38% utilisation, in the flow run of the sign-off run named under Electrical characteristics. The worst hold path, in the same run, is the removal check at the fast corner from the second power-down release flip-flop through the reset gate to ph1's flip-flop. BAND must be driven (0 or 1) when reset is released: in simulation an unknown BAND at that edge leaves the period's end unknown, and the phases stay unknown until the next reset.

## Electrical characteristics

The figures come from `signoff run signoff/rovelle.toml`, the sign-off step of CI (a `.ci/run` of commit b88bff8 on a clean clone with an empty HOME; every leaf configuration ended in SIGNOFF PASS, and the channel's in SIGNOFF OPEN with the model_agreement row pending, see Known limits), as the range over every corner, temperature and sample that the row runs. The Source column names the sign-off row, the analysis and the view: "extracted leaves" means that every analog leaf (the input stage, the ota in all four instances, the gain divider, the trim DAC, the bias, the biquad's capacitors and switches and the phase buffer) was simulated from Magic's capacitance-only extraction of its layout (each set of parallel fingers merged by `tools/merge_fingers.py` into one instance of the finger with m and mult, parallel pnp units into one instance, dummies on one net left out, every capacitor kept), and only the parents (rovelle_ia, rovelle_biquad, rovelle_top) from their schematics with estimated wire loads. Junction areas are on every MOSFET.

| Parameter | Conditions | Limit | Value | Unit | Source |
|---|---|---|---|---|---|
| Input-referred noise | 0.5 to 150 Hz, 52 dB range, every corner at 0, 27 and 70 C | at most 5.0 (stretch 3.0) | 1.10 to 1.20 | uVrms | row noise, .noise of the IA with its bias, extracted leaves |
| Filter noise, sampled and folded | input-referred, 52 dB range | reported | 0.65 to 0.84 (estimate) | uVrms | row filter_noise, estimate from .noise, extracted leaves |
| CMRR | 50 Hz at OUT_IA, 52 dB range, balanced electrodes, worst of 10 trimmed mismatch samples, tt | at least 85 (stretch 100) | 91.7 worst (sample 6), 4 of 10 samples below the stretch figure; sigma 8.7 over 100 samples | dB | row cmrr, .ac, extracted leaves |
| PSRR, input-referred | 50 Hz on VDD, read on OUT_IA - VREF, 52 dB range, every corner at 0, 27 and 70 C | at least 70 | 102.2 to 119.9 | dB | row psrr, .ac, extracted leaves |
| PSRR under mismatch | as above, worst of 10 trimmed mismatch samples, tt | at least 70 | 93.1 worst (sample 6); sigma 8.7 over 100 samples | dB | row psrr_mismatch, .ac, extracted leaves |
| Offset after trim | 52 dB range, trimmed at 1.8 V and 27 C, read at 1.62 and 1.98 V and at 0 and 70 C, 8 mismatch samples, every corner | at most 0.5 | 0.0001 to 0.192; sigma 0.12 to 0.14 over 100 samples | mV | row offset_trimmed, operating point, extracted leaves |
| Offset before trim | as above | reported | -1.70 to +1.26; sigma 0.83 over 100 samples | mV | row offset_untrimmed, operating point, extracted leaves |
| Channel gain, 40 dB range | 500 Hz, 1 kHz band, every corner | 39.2 to 40.2 | 39.69 to 39.90; IA gain sigma 0.056 over 100 samples | dB | row gain_40, whole-channel transient with its logic, extracted leaves |
| Channel gain, 52 dB range | 500 Hz, 1 kHz band, every corner | 51.2 to 52.2 | 51.72 to 51.92; IA gain sigma 0.066 over 100 samples | dB | row gain_52, whole-channel transient with its logic, extracted leaves |
| Channel gain, EEG use | 100 Hz, 150 Hz band, 52 dB range, tt | 50.5 to 51.8 | 51.21 | dB | row eeg_gain, whole-channel transient with its logic, extracted leaves |
| VREF error at the sampling instants | end of each early phase, both ranges of the 1 kHz band at every corner, and the 150 Hz band at tt | reported | 0.022 to 0.110 | mV | vref_err_mv printed by the channel bench in the same runs, extracted leaves |
| Supply current | logic running, both bands, tt | at most 90 | 65.92 and 65.67 (the two bands) | uA | row supply_current, transient with the logic as kit cells, extracted leaves |
| Start-up time | from the end of a 10 us or 1 ms supply ramp until VREF is within 10% of 0.6 V and the bias current within 10% of its final value, every corner | at most 100 | 23.2 worst (ss_1v62_0c) | us | row startup, transient, extracted bias and ota (reference buffer) |
| Start-up with a core amplifier offset | as above, with a worst-case offset of each sign on the bandgap core's amplifier | at most 100 | 25.1 worst (ss_1v62_0c) | us | row startup_core_offset, transient, extracted bias and ota (reference buffer) |
| Phase margin | balancing loop in both ranges, each biquad integrator, reference buffer, every corner | at least 45 | 62.7 worst (ss_1v62_0c) | deg | row stability, .ac with the loop broken, extracted leaves |
| Balancing loop DC gain | 52 dB range, every corner | at least 40 | 53.0 worst (ff_1v98_70c) to 56.8 | dB | row loop_gain, from the stability bench, extracted leaves |
| Gain spread under mismatch | 500 Hz, 40 dB range, sigma of 10 samples, tt | at most 0.1 | 0.060 (0.056 over 100 samples) | dB | row gain_sigma, .ac, extracted leaves |
| Supply current in power-down | PD high, CLK running, tt and ff_1v98_70c | at most 0.1 and 1 | 0.0047 and 0.42 | uA | rows pd_current and pd_current_hot, transient with the logic as kit cells, extracted leaves |
| Wake-up time | PD low until VREF and the bias current are within 10%, core amplifier offset of each sign, every corner | at most 100 | 28.7 worst (tt) | us | row wake_up, transient, extracted bias |
| Gain after a power-down | 500 Hz, 1 kHz band, 40 dB range, against the gain before it, tt | within +/- 0.05 | +0.0049 | dB | row gain_pd_cycle, whole-channel transient with its logic, extracted leaves |

The plot run (`make plots`, tt, 1.8 V, 27 C, run before the ota, divider and trim DAC were drawn, with the input stage extracted and the rest schematic) adds the following figures. It also predates the 10 uA input tails.

| Parameter | Conditions | Value | Unit |
|---|---|---|---|
| IA gain, electrodes to OUT_IA - VREF | 500 Hz, trim code 16, 40 dB and 52 dB range | 40.01 and 52.03 | dB |
| IA upper -3 dB frequency | 40 dB and 52 dB range, before the 10 uA input tails; the present corners are higher (Known limits) | 80.2 and 15.9 | kHz |
| Lower -3 dB frequency | set by the off-chip coupling, both ranges | 0.50 | Hz |
| Input-referred noise density | 1 kHz, 52 dB range | 33.9 | nV/rtHz |
| Biquad -3 dB frequency | 1 kHz band, block transient | 999 | Hz |
| Biquad gain | 500 Hz, 1 kHz band, block transient | -0.26 | dB |
| VREF after start-up | 300 us after a 10 us ramp | 0.600 | V |
| Peak of VREF during start-up | 10 us ramp | 1.27 | V |

### Spread over parts

`make montecarlo` trims 100 fixed-seed mismatch samples at tt and reads each in both ranges and at the four corners of supply and temperature, with the input stage, the ota, the gain divider, the trim DAC and the bias extracted (`doc/montecarlo.md`, run at commit cedd59c, whose design equals that of the CI run named above). Its first ten samples are the draw that the sign-off's rows use.

| Parameter | Conditions | Mean | Sigma | Range of 100 | Unit |
|---|---|---|---|---|---|
| IA gain, 40 dB range | 500 Hz, trimmed, 1.8 V, 27 C | 40.04 | 0.056 | 39.85 to 40.15 | dB |
| IA gain, 52 dB range | as above | 52.06 | 0.066 | 51.88 to 52.23 | dB |
| Offset before trim | 52 dB range, 1.8 V, 27 C | 0.13 | 0.83 | -2.03 to +2.08 | mV |
| Offset after trim | trimmed at 1.8 V, 27 C, read at 1.62 and 1.98 V and at 0 and 70 C | 0.00 | 0.12 to 0.14 | -0.25 to +0.27 | mV |
| CMRR | 50 Hz, 52 dB range | 105.0 | 8.7 | 90.7 to 126 (29 below the stretch 100) | dB |
| PSRR, input-referred | 50 Hz, 52 dB range | 105.6 | 8.7 | 90.6 to 136 | dB |
| VREF | 1.8 V, 27 C | 0.6007 | 0.0091 | 0.580 to 0.620 (5 outside +/- 3%) | V |
| Trim step | at the kept code, 1.8 V, 27 C | 0.418 | 0.032 | 0.322 to 0.520 | mV |

The gain's sigma is the gain_sigma row's figure over a larger draw. Against the record of commit b801d69, with the bias as schematic, the gain sigmas moved from 0.053 and 0.061 dB to 0.056 and 0.066 dB and the offset before trim from 0.74 to 0.83 mV: the drawn bias has other device names and counts, so the seeds give each device another draw, and the two records are different draws rather than a paired comparison.

## Typical performance

We make these plots with `make plots`. It runs the ia_ac, noise, biquad and startup testbenches through `signoff sim` at tt, 1.8 V and 27 C with plot_data=1, under which each deck writes its curves into its own run folder, and tools/plots.py draws them from build/plots. Each title names the testbench run and whether the input stage was extracted. A missing run or missing data stops it with an error.

![IA gain against frequency in both ranges](img/ia_gain.png)

Gain from the electrode sources to OUT_IA - VREF, with 10 kOhm electrodes, the off-chip coupling and trim code 16. The low corner is the coupling's 0.5 Hz. The upper corner is set by the balancing loop and falls as the range rises (80.2 kHz at 40 dB, 15.9 kHz at 52 dB in this run, which predates the 10 uA input tails; the present corners are higher).

![Input-referred noise density in the 52 dB range](img/ia_noise.png)

Input-referred noise density of the IA with its bias and reference buffer in the 52 dB range, with a noiseless electrode network. Flicker noise dominates the 0.5 to 150 Hz band (shaded), and the white floor is near 34 nV/rtHz. This run integrates to 1.30 uVrms over the band at tt and 27 C, on the extracted input stage. The specified figure is the noise row above, at the worst corner.

![Reference start-up after a 10 us supply ramp](img/startup.png)

VREF and the beta multiplier's current after a 10 us supply ramp from zero state. The lower panel shows the voltage across R_B (about 105 mV once settled), which is what the testbench judges. The dotted line marks the later of the two settling times, 7.5 us after the end of the ramp in this run. VREF overshoots to 1.27 V while the bandgap core starts, then settles at 0.600 V.

![Biquad magnitude in the 1 kHz band against the ideal Butterworth response](img/biquad.png)

Biquad magnitude from its block transient at six tones in the 1 kHz band, driven through 10 kOhm and loaded by 2 pF, against an ideal second-order Butterworth response at 1 kHz. Each gain is the ratio of the Fourier terms of OUT and IN at the tone, over whole periods after 1 ms of settling. The -3 dB frequency, read between the 950 Hz and 1050 Hz tones, is 999 Hz.

## Known limits

- The 100 dB CMRR stretch figure is missed on 5 of the 10 mismatch samples at tt with the amplifier leaves extracted (91.3 dB worst, sign-off run above) and on 39 of the 100 samples of the Monte Carlo record (90.3 dB worst); the 85 dB limit is met on all of them. The fast, hot corner has the least headroom in the input stack: before the stage was drawn, `signoff sim` of the cmrr bench at ff_1v98_70c read 93.6 dB worst of ten samples on the schematic. That corner has not been run on the extraction, since the specification holds CMRR at the typical corner.
- PSRR under mismatch has little margin at the process skew fs, 1.98 V, 70 C, outside the sign-off corners: 70.07 dB on the worst of ten trimmed samples against the limit of 70 dB, and 81.2 dB or more at the other three skews (`make crossings` of commit f83773b, amplifier leaves extracted, bias schematic). It read 89.7 dB or more there before the tails went to 10 uA. The likely cause, which no run has separated yet, is that a supply ripple on the bias current now meets 2.5 times the former drop on R1, which the tails' mismatch makes differential. The skew sf, 1.62 V, 0 C, which missed before, reads 81.2 dB now that VBPC comes from a branch of its own.
- VREF spreads with a sigma of 1.5% under mismatch (0.580 to 0.620 V over the 100 samples of the Monte Carlo record, bias extracted), so 5 of 100 parts fall outside the +/- 3% of the pin table. It is listed in `signoff/pending`.
- The offset before trim has a sigma of 0.81 to 0.86 mV in the Monte Carlo record, because the tails' mismatch meets a 62 mV drop on each half of R1. It stays well inside the trim range of +/- 6.4 mV.
- The model reads the channel's gain at 500 Hz 0.120, 0.241 and 0.226 dB below the transistors at tt, ss_1v62_0c and ff_1v98_70c with every leaf extracted (at most 0.2 dB, row model_agreement, listed in `signoff/pending`): its biquad ratios, fitted to the extracted biquad leaf's block transient, read a_input 2.4% below a_feedback at ss_1v62_0c, while the transistor channel's gains did not move. The cause is not found (`doc/failures.md`).
- The model does not model the wake-up from power-down.
- The gain rows read the channel in the period that starts 1 ms after power-up, as the specification sets. At tt in the 40 dB range that period still holds the biquad's start-up transient and reads 0.05 dB above the gain of every later period (scratch runs of the channel deck).
- An offset of about 9.5 mV on the bandgap core's amplifier moves VREF by up to 7.0% (ff_1v98_70c, startup_offset bench on the schematic). The core starts at every corner with either sign.
- The estimated wire loads of the blocks that are not drawn are fixed capacitors, so they do not follow the capacitor corner.
- The filter corners are those of the model, whose biquad ratios come from a block transient in the 1 kHz band at each corner. The 150 Hz band uses the same ratios, so leakage over its longer periods is not in its corner. The transistor channel in the 150 Hz band is run at tt alone (the eeg_gain row).
- The model's amplifier has no bandwidth of its own: its gain at every frequency is the closed-loop gain found at 500 Hz. Its loop gain is solved from the gains of the two ranges, so any difference of the core ratio between the ranges is counted as loop gain. Its noise is the amplifier's .noise density, not folded by the sampling, and its biquad has no offset, no swing limit and no noise of its own. Only OUT_IA clips.
- The IA's own roll-off is the only filtering ahead of the sampled biquad. In the 150 Hz band (sampled at 15 kHz) the 52 dB range is 3 dB down only at 18.9 kHz (ia_ac bench of the sign-off run above, tt), and in the 1 kHz band (sampled at 100 kHz) the 40 dB range reaches past 80 kHz, above the plot run's 80.2 kHz, which predates the 10 uA input tails. Interference near multiples of the sample rate folds into the band, and so does the IA's white noise. The filter noise row estimates the latter.
- ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the clocked filter is an estimate from .noise.
- After a fast supply ramp VREF can rise close to VDD for a few microseconds while the bandgap core starts (1.27 V at tt in the plot run, more at the fast corners), so a load hung on VREF (the later ADC) must tolerate VDD.
- The trim code is found once at 1.8 V and 27 C and then held. Beyond the last code's correction plus half a step the procedure reports an error rather than keeping a code.
- BAND must be driven when RST_N is released. In simulation an unknown BAND at that edge keeps every phase unknown until the next reset.
- OUT_IA is a test output and is verified only with the biquad's input, about 2 pF, as its load.
