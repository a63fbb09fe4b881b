# Rovelle

Rovelle is a two-range biopotential input channel on SKY130 for a wearable ECG and EEG sensor chip. A current-balancing instrumentation amplifier takes the AC-coupled electrode pair at a 0.6 V common mode and gives 40 or 52 dB. A switched-capacitor Butterworth biquad then band-limits the signal to 150 Hz or 1 kHz. A constant-gm beta multiplier biases every block, and a bandgap core beside it sets VREF and the trim step. The biquad's clocks come from a small SystemVerilog block that divides the 1.2 MHz master clock. The channel runs from 1.62 to 1.98 V over 0 to 70 C.

```
            off chip                         Rovelle
 electrode --||--+--+   +---------------------------------------------------------+
  (0.5 Hz)       R_b |   |  INP  +---------+  BALP/BALN  +-----+  OUT_IA          |
 electrode --||--+--+----+------>| ia_core |============>| ota |----+------------+--> OUT_IA (test)
                 R_b    |  INN  |  M1..M4 |<---- FB -----+-----+    |            |
               0.6 V    |       | R1, R2  |       ^                 v            |
                        |       +---------+   gain_div <--- GAIN  biquad -------+--> OUT
                        |            ^        (taps 1/4, 1/16)    (2 x ota,     |
                        |        trim_dac <--- TRIM[4:0]           MIM caps)    |
                        |            ^ IREF                          ^ ph1, ph2  |
                        |  bias (beta multiplier, start-up,          |           |
                        |        bandgap core) --> VREF_RAW    clkgen (SV) + phase_buf <-- CLK, RST_N, BAND
                        |  vref_buf (ota) ---> VREF                              |
                        +---------------------------------------------------------+
```

## Results

<!-- RESULTS BEGIN -->
The table below is the spec check that `signoff run signoff/rovelle.toml` (the sign-off step of CI) wrote in a `.ci/run` of commit b88bff8 on a clean clone with an empty HOME (exit 0, 6722 s; SIGNOFF OPEN, with the model_agreement row in `signoff/pending`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| Input-referred noise 0.5-150 Hz, 52 dB range, amplifier with its bias, core extracted | at most 5 | 1.2024 | uVrms | ss_1v62_0c temp=70 | 1.095 | 1.2024 | met | extracted: rovelle_bias, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Input-referred noise 0.5-150 Hz, 52 dB range, stretch | at most 3 | 1.2024 | uVrms | ss_1v62_0c temp=70 | 1.095 | 1.2024 | met (stretch) | extracted: rovelle_bias, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Sampled and folded noise of the biquad, input-referred, 52 dB range, estimated from .noise | no limit | 0.74679 | uVrms | tt | 0.66048 | 0.85623 | measured (stretch) | extracted: rovelle_bias, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| CMRR at 50 Hz at the amplifier output, 52 dB range, balanced source impedance, worst mismatch sample, core extracted | at least 85 | 91.669 | dB | tt sample 6 | 91.669 | 122.56 | met | extracted: rovelle_bias, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| CMRR at 50 Hz, stretch | at least 100 | 91.669 | dB | tt sample 6 | 91.669 | 122.56 | missed (stretch) | extracted: rovelle_bias, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Input-referred PSRR at 50 Hz, 52 dB range, transistors | at least 70 | 102.17 | dB | ss_1v62_0c temp=0 | 102.17 | 119.93 | met | extracted: rovelle_bias, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Input-referred offset after trim, 52 dB range, over supply and temperature; each process corner trimmed once at 1.8 V and 27 C | at most 0.5 | 0.19249 | mV | ff_1v98_70c temp=70 vdd=1.98 sample 2 | 0.00011369 | 0.19249 | met | extracted: rovelle_bias, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Input-referred offset before trim, 52 dB range, reported | no limit | -1.499 | mV | tt temp=0 vdd=1.62 sample 1 | -1.7003 | 1.2559 | measured (stretch) | extracted: rovelle_bias, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Phase margin of every feedback amplifier in its own loop: balancing loop in both ranges, each biquad integrator, reference buffer | at least 45 | 62.738 | deg | ss_1v62_0c | 62.738 | 98.559 | met | extracted: rovelle_bias, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Reference start-up after fast and slow supply ramps: time from the end of the ramp until VREF stays within 10% of 0.6 V and the bias current within 10% of its final value | at most 100 | 23.191 | us | ss_1v62_0c | 0 | 23.191 | met | extracted: rovelle_bias, rovelle_ota; other blocks schematic |
| Channel gain at 500 Hz, 1 kHz band, 40 dB range, whole circuit with its logic | at least 39.2, at most 40.2 | 39.904 | dB | ff_1v98_70c band_hz=1000 range_db=40 tone_hz=500 | 39.693 | 39.904 | met | extracted: rovelle_bias, rovelle_biquad_sc, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_phase_buf, rovelle_trim_dac; other blocks schematic |
| Channel gain at 500 Hz, 1 kHz band, 52 dB range, whole circuit with its logic | at least 51.2, at most 52.2 | 51.924 | dB | ff_1v98_70c band_hz=1000 range_db=52 tone_hz=500 | 51.716 | 51.924 | met | extracted: rovelle_bias, rovelle_biquad_sc, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_phase_buf, rovelle_trim_dac; other blocks schematic |
| Channel gain at 100 Hz, 150 Hz band, 52 dB range, whole circuit with its logic | at least 50.5, at most 51.8 | 51.206 | dB | tt band_hz=150 range_db=52 tone_hz=100 | 51.206 | 51.206 | met | extracted: rovelle_bias, rovelle_biquad_sc, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_phase_buf, rovelle_trim_dac; other blocks schematic |
| Supply current with the logic running, both bands | at most 90 | 65.924 | uA | tt | 65.67 | 65.924 | met on the schematic | extracted: rovelle_bias, rovelle_biquad_sc, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_phase_buf, rovelle_trim_dac; other blocks schematic |
| Filter -3 dB corner, 150 Hz band, model from block simulations | at least 142.5, at most 157.5 | 147.77 | Hz | ff_1v98_70c | 147.77 | 148.49 | met | extracted: rovelle_bias, rovelle_biquad_sc, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_phase_buf, rovelle_trim_dac; other blocks schematic |
| Filter -3 dB corner, 1 kHz band, model from block simulations | at least 950, at most 1050 | 985.62 | Hz | ff_1v98_70c | 985.62 | 990.09 | met | extracted: rovelle_bias, rovelle_biquad_sc, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_phase_buf, rovelle_trim_dac; other blocks schematic |
| Model gain at 500 Hz, 1 kHz band, against the whole circuit on transistors, both ranges | at most 0.2 | 0.24055 | dB | ss_1v62_0c | 0.11973 | 0.24055 | missed | extracted: rovelle_bias, rovelle_biquad_sc, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_phase_buf, rovelle_trim_dac; other blocks schematic |
| Failures of the self-checking logic testbench around the model | at most 0 | 0 |  | tt | 0 | 0 | met | no circuit: logic or its flow |
| Unknown outputs after reset, Icarus Verilog | at most 0 | 0 |  | tt | 0 | 0 | met | no circuit: logic or its flow |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met | no circuit: logic or its flow |
| Worst setup slack at the slow and fast corners with 5% derate | at least 0 | 664.55 | ns | tt | 664.55 | 664.55 | met | no circuit: logic or its flow |
| Worst hold slack at the slow and fast corners with 5% derate | at least 0 | 0.1319 | ns | tt | 0.1319 | 0.1319 | met | no circuit: logic or its flow |
| DC gain of the balancing loop, 52 dB range, from the stability bench's double injection at the ota output | at least 40 | 52.947 | dB | ff_1v98_70c | 52.947 | 56.767 | met | extracted: rovelle_bias, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Reference start-up with a worst-case offset of each sign on the bandgap core's amplifier | at most 100 | 25.068 | us | ss_1v62_0c | 0 | 25.068 | met | extracted: rovelle_bias, rovelle_ota; other blocks schematic |
| Spread of the amplifier's 500 Hz gain, 40 dB range, over ten fixed-seed mismatch samples at mid-scale trim | at most 0.1 | 0.059773 | dB | tt, sigma of 10 samples | 0.059773 | 0.059773 | met | extracted: rovelle_bias, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Supply current with PD high and the master clock running, logic included, from a transient after settling | at most 0.1 | 0.0047376 | uA | tt | 0.0047376 | 0.0047376 | met on the schematic | extracted: rovelle_bias, rovelle_biquad_sc, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_phase_buf, rovelle_trim_dac; other blocks schematic |
| Supply current with PD high and the master clock running, logic included, fast and hot | at most 1 | 0.42003 | uA | ff_1v98_70c | 0.42003 | 0.42003 | met on the schematic | extracted: rovelle_bias, rovelle_biquad_sc, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_phase_buf, rovelle_trim_dac; other blocks schematic |
| From PD low until VREF is within 10% of 0.6 V and the bias current within 10% of its final value, with a bandgap amplifier offset of each sign | at most 100 | 28.715 | us | tt | 8.6929 | 28.715 | met | extracted: rovelle_bias, rovelle_ota; other blocks schematic |
| Channel gain at 500 Hz, 1 kHz band, 40 dB range, after a 200 us power-down less the gain before it | at least -0.05, at most 0.05 | 0.0048811 | dB | tt band_hz=1000 pd_cycle=1 range_db=40 tone_hz=500 | 0.0048811 | 0.0048811 | met | extracted: rovelle_bias, rovelle_biquad_sc, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_phase_buf, rovelle_trim_dac; other blocks schematic |
| CMRR at 50 Hz of a part with a planted +3 mV input offset, trimmed first | at least 85 | 104.81 | dB | tt | 104.81 | 104.81 | met | extracted: rovelle_bias, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Offset after trim of a part with a planted +5 mV input offset, trimmed at 1.8 V and 27 C, read over supply and temperature | at most 0.5 | 0.14437 | mV | tt temp=0 vdd=1.98 | 0.11651 | 0.14437 | met | extracted: rovelle_bias, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Input-referred PSRR at 50 Hz, 52 dB range, worst of ten fixed-seed mismatch samples, each trimmed first | at least 70 | 93.065 | dB | tt sample 6 | 93.065 | 122.39 | met | extracted: rovelle_bias, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Biquad Q from its block transient, 1 kHz band, recorded at every corner | no limit | 0.71146 |  | tt | 0.7094 | 0.71373 | measured (stretch) | extracted: rovelle_bias, rovelle_biquad_sc, rovelle_ota, rovelle_phase_buf; other blocks schematic |
| Biquad gain at 500 Hz from its block transient, 1 kHz band, recorded at every corner | no limit | -0.26355 | dB | tt | -0.26756 | -0.25575 | measured (stretch) | extracted: rovelle_bias, rovelle_biquad_sc, rovelle_ota, rovelle_phase_buf; other blocks schematic |
| Amplifier recovery after a 1 ms differential step that rails OUT_IA either way, 40 dB range | no limit | 10.33 | us | tt | 8.5114 | 13.741 | measured (stretch) | extracted: rovelle_bias, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Amplifier gain at 500 Hz from the electrodes to OUT_IA, 52 dB range, small-signal | no limit | 52.038 | dB | tt | 51.948 | 52.157 | measured (stretch) | extracted: rovelle_bias, rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
<!-- RESULTS END -->

In the same run every drawn leaf's own configuration ended in SIGNOFF PASS, each with drc, lvs and pex passed and its row met at tt, ss_1v62_0c and ff_1v98_70c on Magic's extraction of the leaf as written (unmerged), the other blocks as schematic:

| Configuration | Row | Worst | Limit | Area (um2) | Time (s) |
|---|---|---|---|---|---|
| `signoff/rovelle_ia_core.toml` | noise | 1.202 uVrms (ss_1v62_0c, 70 C) | at most 5 | 80,408 | 337 |
| `signoff/rovelle_ota.toml` | stability | 62.74 deg (ss_1v62_0c) | at least 45 | 12,686 | 407 |
| `signoff/rovelle_gain_div.toml` | stability | 62.74 deg (ss_1v62_0c) | at least 45 | 5,869 | 284 |
| `signoff/rovelle_trim_dac.toml` | offset_trimmed, 8 mismatch samples | 0.189 mV (tt, 70 C, 1.62 V, sample 5) | at most 0.5 | 28,913 | 752 |
| `signoff/rovelle_bias.toml` | startup | 22.97 us (ss_1v62_0c) | at most 100 | 117,930 | 141 |
| `signoff/rovelle_biquad_sc.toml` | filter_corner_1k | 981.2 to 984.8 Hz | 950 to 1050 | 18,178 | 535 |
| `signoff/rovelle_phase_buf.toml` | filter_corner_1k | 1000.3 to 1003.1 Hz | 950 to 1050 | 6,920 | 513 |

The stability rows of the ota's and the divider's configurations now read their worst margin on the bandgap loop, which the bench cuts from the drawn bias's extraction (62.74 deg; 65.22 deg before, on the schematic bias).

The input stage's configuration caught its fault `ia_core_r1_contact` (one R1 contact on the other half's net) by lvs. The channel configuration caught its four faults: `startup_branch_cut` (the start-up pull-up's source on an open net, drawn and in the schematic alike; now spec:wake_up, because with the bias extracted the multiplier starts during both supply ramps even without the branch, see `doc/failures.md`), `couple_unit_wide` (a dummy slot of the biquad's array drawn as a second coupling unit, spec:filter_corner_1k), `pd_kick_uncut` (the start-up pull-up left hanging from the multiplier's gate node, drawn and in the schematic alike, spec:pd_current) and `ph2_early` (ph2 rising one master cycle early, spec:logic_bench). The faults on the bias and the biquad patch their layout scripts and rebuild the merged extraction.

Every analog leaf is now drawn and every row of `signoff/rovelle.toml` simulates every leaf from its merged extraction; only the top keeps estimated wire loads. One row is not met and is listed in `signoff/pending`: model_agreement read 0.120, 0.241 and 0.226 dB at tt, ss_1v62_0c and ff_1v98_70c (at most 0.2). The transistor channel did not move (gain_40 39.69 to 39.90 dB against 39.70 to 39.92 dB with the bias, biquad and phase buffer as schematics in the clean-clone run of commit b801d69), but the model's biquad ratios, fitted to the extracted biquad leaf's block transient, read a_input 2.4% below a_feedback at ss_1v62_0c, which lowers the model's gain; two attempts at the cause are in `doc/failures.md`. Other figures that moved against commit b801d69: the filter corners from 997.9..999.6 to 985.6..990.1 Hz (1 kHz band) and from 149.7..149.9 to 147.8..148.5 Hz (150 Hz band), because every MIM unit carries 5 to 8 fF of fringe between its plates; eeg_gain from 51.26 to 51.21 dB; CMRR 91.3 to 91.7 dB worst; PSRR under mismatch 100.2 to 93.1 dB worst; gain_sigma 0.062 to 0.060 dB; the phase margin 65.2 to 62.7 deg worst; start-up 27.3 to 23.2 us worst; the supply current with the logic running from 59.0..59.4 to 65.7..65.9 uA (at most 90; the cause of the 6.5 uA was not separated); VREF's error at the biquad's sampling instants from 0.022..0.033 to 0.022..0.110 mV. The sampled figures also moved with the mismatch draw, since the drawn bias has other devices. `signoff/pending` also lists the top, not assembled yet, and VREF's spread under mismatch (`doc/montecarlo.md`, now with the bias extracted).

The clean-clone CI run of commit acc6e1e, alone on the same 8-core machine, ended with exit 0 (SIGNOFF OPEN for the channel with model_agreement pending, SIGNOFF PASS for the seven leaves) in 6001 s (100.0 minutes) and 419.1 CPU-minutes (24,870 s user and 268 s system), over 60% of the run of commit b88bff8 (269.9 CPU-minutes) as measured. Its channel configuration took 5742 s: 1 kHz channel runs of 1328 to 1417 s, about 100 s of each the model's block simulations, the power-down cycle 2313 s and the 150 Hz run 4999 s. The run of commit f75584e before it, which failed only the lock check, took 5354 s and 346.1 CPU-minutes (20,517 s user and 247 s system); what made the later run 73 CPU-minutes longer was not separated. The channel deck still drives the master clock as an analog pulse into the phase buffer's CLK pin, not as XSPICE events into the logic; that change is not made yet. The CI run of commit b88bff8 took 6978 s (116.3 minutes) on an 8-core machine and 449.8 CPU-minutes (26,743 s user and 246 s system), over the budget of 200 CPU-minutes as measured. The channel's configuration took 6722 s, most of it the 150 Hz channel run (5812 s), and the seven leaf configurations 3009 s one after another beside it (141 s bias, 535 s biquad_sc, 284 s gain_div, 337 s ia_core, 407 s ota, 513 s phase_buf, 752 s trim_dac). Its 1 kHz channel runs took 1329 to 1628 s and the power-down cycle 2629 s. For the first 30 minutes two diagnostic model runs of our own shared the machine with it. The run before it, of commit 2842952 (the same design; it failed on model_agreement, which was not yet in `signoff/pending`), ran alone and took 5064 s and 324.2 CPU-minutes (19,276 s user and 175 s system), with 1 kHz channel runs of 990 to 1087 s. Against the run of commit b801d69 on this machine (371.5 CPU-minutes, 1 kHz runs of 1243 to 1333 s, 150 Hz run 5006 s), every leaf now simulates extracted. Before the layout keys went in, a 1 ms slice of the 150 Hz channel run at tt took 1.24 times as long with every leaf extracted as with the bias, the biquad's capacitors and the phase buffer as schematics (175.5 s against 142.1 s side by side), after `tools/merge_fingers.py` learned to join parallel pnp units and leave out dummies (1.37 times before). This machine runs ngspice about 2.2 times slower than the one on which the main line's run of commit c0f44bd took 148.6 CPU-minutes (README of commit b801d69 and `doc/failures.md`); scaled by that, the run alone would take about 150 CPU-minutes there, which is an estimate, not a measurement.

## Getting started

The machine needs ngspice 45 with XSPICE and the Icarus shim (d_cosim), Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Magic, Netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3.11 and `signoff`. `signoff` is the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all of the set-up on a fresh machine. The first builds the clock logic and the drawn input stage, then runs the channel at the typical corner in the 1 kHz band, both ranges side by side, and prints the gain and VREF's error at the sampling instants in each (about 6 minutes on two cores). The second builds everything (gm/ID tables, logic, synthesised cells, layout), runs the Python tests and then `signoff run` on each configuration in `signoff/`, side by side.

```
make channel
make check
```

`make channel-eeg` runs the 150 Hz band in the 52 dB range the same way (about 30 minutes on one core). `make records` plays seconds of a synthetic ECG, noise and a slow ramp through the channel model in each band and range and writes `doc/records.md`. `make flow` takes the clock logic through the stock OpenROAD flow on its own, and `make model-plots` redraws the model's datasheet plots from a sign-off run. `make plots` redraws the datasheet's plots from bench runs, `make layout-image` redraws the layout pictures, and `make crossings` runs each block's shortest testbench at the crossings of the specification's ranges and writes `doc/crossings.md`. `make montecarlo` trims and reads 100 fixed-seed mismatch samples at tt with every drawn leaf extracted and writes `doc/montecarlo.md` (607 s on five cores for the record of commit b801d69, with a CI run on the same machine). The design runs use `sim/rovelle_sim.toml` and `crossings/rovelle_crossings.toml`, which CI does not run.

CI runs `.ci/run`, which installs the Python packages and calls `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit per block, `rovelle_<block>.sp`, with estimated wire loads written by `tools/wire_loads.py` in every block that is not drawn |
| `layout/` | one gdstk script per drawn leaf (`rovelle_ia_core.py`, `rovelle_ota.py`, `rovelle_gain_div.py`, `rovelle_trim_dac.py`, `rovelle_bias.py`, `rovelle_biquad_sc.py`, `rovelle_phase_buf.py`, each writing `build/gds/<leaf>.gds`) and `devices.py`, the drawing functions that they share (fingered MOS strip, resistor segments, MIM capacitor, an array of unit MIMs over shielded metal2 lines, the kit's fixed pnp cell read from the kit's GDS in an array, taps, via stacks, rows of devices beside metal3 trunks) |
| `rtl/` | `rovelle_clkgen.sv` |
| `model/` | `rovelle_channel.sv`, the real-number model of the channel, its testbench, `rovelle_model.py` (block simulations that write its parameter file, and runs in Icarus), the long records and the model's datasheet plots |
| `flow/` | the OpenROAD flow configuration of the clock logic and `run.py`, which runs it and times the routed block |
| `benches/` | ngspice decks, the amplifier fixture `ia_fixture.sp` that the amplifier benches include, the command benches that trim each part first, the model bench, the channel bench (which also prints the model's gain error), and the logic testbenches with their runner |
| `trim/` | `rovelle_trim.py`, the production trim procedure, and `model_part.py`, a part on the model for its tests |
| `tools/` | `gmid.py` (gm/ID tables from ngspice sweeps), `cells2spice.py` (synthesised logic as kit-cell SPICE), `wire_loads.py`, `crossings.py`, `montecarlo.py`, `plots.py`, `results.py` |
| `signoff/` | `rovelle.toml` (the channel, kind models) and one configuration of kind analog for each drawn leaf (`rovelle_ia_core.toml`, `rovelle_ota.toml`, `rovelle_gain_div.toml`, `rovelle_trim_dac.toml`, `rovelle_bias.toml`, `rovelle_biquad_sc.toml`, `rovelle_phase_buf.toml`), each with its locked limits, the locked limits of the top, which is not assembled yet, and the list of open items |
| `sim/`, `crossings/` | configurations for design runs outside CI |
| `tests/` | pytest of our own Python, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design failures, crossings, Monte Carlo record |
