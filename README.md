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
The table below is the spec check that `signoff run signoff/rovelle.toml` (the sign-off step of CI) wrote in a `.ci/run` of commit b801d69 on a clean clone with an empty HOME (exit 0, 5611 s; SIGNOFF PASS). The View column, added by `tools/results.py` from each bench's cells in that run, says row by row which drawn leaves the bench simulated from their extractions (Magic's capacitance-only extraction, each set of parallel fingers merged by `tools/merge_fingers.py` into one instance of the finger with m and mult), or whether the row's bench simulates no circuit (the logic testbenches and the flow); blocks not drawn are simulated as schematics with estimated wire loads. The model rows run the model on parameters from block simulations at the same corner, in which the same leaves are extracted. signoff's own Status column says "on the schematic" for every row that simulates a circuit, because some block of each bench is simulated from its netlist.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| Input-referred noise 0.5-150 Hz, 52 dB range, amplifier with its bias, core extracted | at most 5 | 1.2024 | uVrms | ss_1v62_0c temp=70 | 1.095 | 1.2024 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Input-referred noise 0.5-150 Hz, 52 dB range, stretch | at most 3 | 1.2024 | uVrms | ss_1v62_0c temp=70 | 1.095 | 1.2024 | met on the schematic (stretch) | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Sampled and folded noise of the biquad, input-referred, 52 dB range, estimated from .noise | no limit | 0.73524 | uVrms | tt | 0.64941 | 0.84342 | measured on the schematic (stretch) | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| CMRR at 50 Hz at the amplifier output, 52 dB range, balanced source impedance, worst mismatch sample, core extracted | at least 85 | 91.279 | dB | tt sample 3 | 91.279 | 128.18 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| CMRR at 50 Hz, stretch | at least 100 | 91.279 | dB | tt sample 3 | 91.279 | 128.18 | missed on the schematic (stretch) | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Input-referred PSRR at 50 Hz, 52 dB range, transistors | at least 70 | 102.18 | dB | ss_1v62_0c temp=0 | 102.18 | 120.39 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Input-referred offset after trim, 52 dB range, over supply and temperature; each process corner trimmed once at 1.8 V and 27 C | at most 0.5 | 0.22686 | mV | ff_1v98_70c temp=0 vdd=1.98 sample 8 | 0.01741 | 0.22686 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Input-referred offset before trim, 52 dB range, reported | no limit | 0.83225 | mV | tt temp=0 vdd=1.62 sample 1 | -0.39314 | 0.97996 | measured on the schematic (stretch) | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Phase margin of every feedback amplifier in its own loop: balancing loop in both ranges, each biquad integrator, reference buffer | at least 45 | 65.216 | deg | ss_1v62_0c | 65.216 | 98.559 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Reference start-up after fast and slow supply ramps: time from the end of the ramp until VREF stays within 10% of 0.6 V and the bias current within 10% of its final value | at most 100 | 27.259 | us | ss_1v62_0c | 0 | 27.259 | met on the schematic | extracted: rovelle_ota; other blocks schematic |
| Channel gain at 500 Hz, 1 kHz band, 40 dB range, whole circuit with its logic | at least 39.2, at most 40.2 | 39.92 | dB | ff_1v98_70c band_hz=1000 range_db=40 tone_hz=500 | 39.703 | 39.92 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Channel gain at 500 Hz, 1 kHz band, 52 dB range, whole circuit with its logic | at least 51.2, at most 52.2 | 51.94 | dB | ff_1v98_70c band_hz=1000 range_db=52 tone_hz=500 | 51.725 | 51.94 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Channel gain at 100 Hz, 150 Hz band, 52 dB range, whole circuit with its logic | at least 50.5, at most 51.8 | 51.257 | dB | tt band_hz=150 range_db=52 tone_hz=100 | 51.257 | 51.257 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Supply current with the logic running, both bands | at most 90 | 59.354 | uA | tt | 59.028 | 59.354 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Filter -3 dB corner, 150 Hz band, model from block simulations | at least 142.5, at most 157.5 | 149.66 | Hz | ss_1v62_0c | 149.66 | 149.86 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Filter -3 dB corner, 1 kHz band, model from block simulations | at least 950, at most 1050 | 997.92 | Hz | ss_1v62_0c | 997.92 | 999.58 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Model gain at 500 Hz, 1 kHz band, against the whole circuit on transistors, both ranges | at most 0.2 | 0.039475 | dB | ff_1v98_70c | 0.019557 | 0.039475 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Failures of the self-checking logic testbench around the model | at most 0 | 0 |  | tt | 0 | 0 | met | no circuit: logic or its flow |
| Unknown outputs after reset, Icarus Verilog | at most 0 | 0 |  | tt | 0 | 0 | met | no circuit: logic or its flow |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met | no circuit: logic or its flow |
| Worst setup slack at the slow and fast corners with 5% derate | at least 0 | 664.55 | ns | tt | 664.55 | 664.55 | met | no circuit: logic or its flow |
| Worst hold slack at the slow and fast corners with 5% derate | at least 0 | 0.1319 | ns | tt | 0.1319 | 0.1319 | met | no circuit: logic or its flow |
| DC gain of the balancing loop, 52 dB range, from the stability bench's double injection at the ota output | at least 40 | 52.95 | dB | ff_1v98_70c | 52.95 | 56.764 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Reference start-up with a worst-case offset of each sign on the bandgap core's amplifier | at most 100 | 25.28 | us | ss_1v62_0c | 0 | 25.28 | met on the schematic | extracted: rovelle_ota; other blocks schematic |
| Spread of the amplifier's 500 Hz gain, 40 dB range, over ten fixed-seed mismatch samples at mid-scale trim | at most 0.1 | 0.06211 | dB | tt, sigma of 10 samples | 0.06211 | 0.06211 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Supply current with PD high and the master clock running, logic included, from a transient after settling | at most 0.1 | 0.0048147 | uA | tt | 0.0048147 | 0.0048147 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Supply current with PD high and the master clock running, logic included, fast and hot | at most 1 | 0.42074 | uA | ff_1v98_70c | 0.42074 | 0.42074 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| From PD low until VREF is within 10% of 0.6 V and the bias current within 10% of its final value, with a bandgap amplifier offset of each sign | at most 100 | 29.77 | us | ss_1v62_0c | 8.7549 | 29.77 | met on the schematic | extracted: rovelle_ota; other blocks schematic |
| Channel gain at 500 Hz, 1 kHz band, 40 dB range, after a 200 us power-down less the gain before it | at least -0.05, at most 0.05 | 0.00098058 | dB | tt band_hz=1000 pd_cycle=1 range_db=40 tone_hz=500 | 0.00098058 | 0.00098058 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| CMRR at 50 Hz of a part with a planted +3 mV input offset, trimmed first | at least 85 | 104.81 | dB | tt | 104.81 | 104.81 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Offset after trim of a part with a planted +5 mV input offset, trimmed at 1.8 V and 27 C, read over supply and temperature | at most 0.5 | 0.1446 | mV | tt temp=0 vdd=1.98 | 0.11689 | 0.1446 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Input-referred PSRR at 50 Hz, 52 dB range, worst of ten fixed-seed mismatch samples, each trimmed first | at least 70 | 100.18 | dB | tt sample 5 | 100.18 | 137.15 | met on the schematic | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Biquad Q from its block transient, 1 kHz band, recorded at every corner | no limit | 0.70792 |  | tt | 0.70468 | 0.70901 | measured on the schematic (stretch) | extracted: rovelle_ota; other blocks schematic |
| Biquad gain at 500 Hz from its block transient, 1 kHz band, recorded at every corner | no limit | -0.26348 | dB | tt | -0.276 | -0.2584 | measured on the schematic (stretch) | extracted: rovelle_ota; other blocks schematic |
| Amplifier recovery after a 1 ms differential step that rails OUT_IA either way, 40 dB range | no limit | 10.302 | us | tt | 8.5105 | 13.743 | measured on the schematic (stretch) | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
| Amplifier gain at 500 Hz from the electrodes to OUT_IA, 52 dB range, small-signal | no limit | 52.038 | dB | tt | 51.947 | 52.158 | measured on the schematic (stretch) | extracted: rovelle_gain_div, rovelle_ia_core, rovelle_ota, rovelle_trim_dac; other blocks schematic |
<!-- RESULTS END -->

In the same run every drawn leaf's own configuration ended in SIGNOFF PASS, each with drc, lvs and pex passed and its row met at tt, ss_1v62_0c and ff_1v98_70c on Magic's extraction of the leaf as written (unmerged), the other blocks as schematic:

| Configuration | Row | Worst | Limit | Area (um2) | Time (s) |
|---|---|---|---|---|---|
| `signoff/rovelle_ia_core.toml` | noise | 1.202 uVrms (ss_1v62_0c, 70 C) | at most 5 | 80,408 | 378 |
| `signoff/rovelle_ota.toml` | stability | 65.22 deg (ss_1v62_0c) | at least 45 | 12,686 | 316 |
| `signoff/rovelle_gain_div.toml` | stability | 65.22 deg (ss_1v62_0c) | at least 45 | 5,869 | 223 |
| `signoff/rovelle_trim_dac.toml` | offset_trimmed, 8 mismatch samples | 0.278 mV (tt, 70 C, 1.98 V, sample 8) | at most 0.5 | 28,913 | 951 |

The input stage's configuration caught its fault `ia_core_r1_contact` (one R1 contact on the other half's net) by lvs. The channel configuration caught its four faults: `startup_branch_cut` (spec:startup), `couple_unit_wide` (a coupling capacitor of the biquad at twice its width, spec:filter_corner_1k), `pd_kick_uncut` (the start-up pull-up left hanging from the multiplier's gate node, spec:pd_current) and `ph2_early` (ph2 rising one master cycle early, spec:logic_bench). The channel runs printed VREF's error at the biquad's sampling instants: 0.023 to 0.033 mV over the three corners in both ranges of the 1 kHz band, and 0.022 mV in the 150 Hz band at tt. The model bench read the trim step at mid-scale as 0.407 mV (ss_1v62_0c), 0.405 mV (tt) and 0.399 mV (ff_1v98_70c). `signoff/pending` lists the blocks not drawn yet (bias, biquad_sc, phase_buf and the top) and VREF's spread under mismatch, which the Monte Carlo record found (`doc/montecarlo.md`).

This work adds the PD pin and makes the gain hold on every part. Against the previous sign-off (the clean-clone `.ci/run` of commit c0f44bd) these figures moved: the supply current from 37.3 to 59.35 (150 Hz band) and 59.03 (1 kHz band) uA, of which 10 uA is the input tails (now 10 uA each) and about 12 uA the bias's VBP branch (twelve tail units instead of one, drawn in the netlist as one kit instance with m and mult); noise 1.321 to 1.202 uVrms worst; CMRR 97.8 to 91.3 dB worst (5 of 10 samples below the 100 dB stretch figure, against 3); PSRR 103.1 to 102.2 dB worst and, under mismatch, 97.4 to 100.2 dB; offset before trim from -1.24..+0.90 to -0.39..+0.98 mV and after trim 0.231 to 0.227 mV worst; start-up 10.1 to 27.3 us worst and with a core amplifier offset 13.5 to 25.3 us (ss_1v62_0c, where the larger VBP and VBN loads are charged by the same start-up branch); the trim step at mid-scale from 0.410..0.412 to 0.399..0.407 mV; channel gains 39.72..39.91 to 39.70..39.92 dB and 51.74..51.93 to 51.73..51.94 dB. The sampled figures (CMRR, PSRR under mismatch, the offsets) moved with the mismatch draw as well as with the circuit, because the bias's parallel units, now one instance each, draw their mismatch once per instance. The new rows read: gain_sigma 0.062 dB (at most 0.1), pd_current 0.0048 uA at tt (at most 0.1) and 0.42 uA at ff_1v98_70c (at most 1), wake_up 29.8 us worst (ss_1v62_0c, at most 100) and gain_pd_cycle +0.0010 dB (within 0.05). At the ten samples' headroom corner, ss_1v62_0c, the input tails' cascode keeps 0.18 V from drain to source against a vdsat of 0.12 V (0.25 V before), from an operating point of the ia_ac bench on the schematic at the design of commit e7b4aa3, before the bias's units were merged.

The CI run took 5834 s (97.2 minutes) on an 8-core machine and 371.5 CPU-minutes (22,038 s user and 252 s system). The channel's configuration took 5611 s, most of it the 150 Hz channel run on a core of its own (5006 s), and the four leaf configurations 1868 s one after another beside it (378 s ia_core, 316 s ota, 223 s gain_div, 951 s trim_dac). The channel and agreement benches now share each channel run of a sign-off run, so the configuration simulated eight channel runs where it used to simulate fourteen: the six 1 kHz runs (1243 to 1333 s each), the power-down cycle (2125 s) and the 150 Hz run, 247 CPU-minutes in all. As measured, that is over the budget of 200 CPU-minutes. The machine is slower than the one on which the main line's clean-clone run of commit c0f44bd took 148.6 CPU-minutes: a 0.3 ms slice of the 1 kHz channel deck at tt with the main line's bias put in it took 91.3 s of analysis here with two other runs beside it, against 41.9 s there, and the same slice took 68.2 s with this commit's bias (scratch runs of the deck that this CI wrote, outside the repository). Beside eight other runs, as in CI, the same deck runs slower again: the slice with the bias of commit e7b4aa3 took 194.7 s with eight runs beside it and 111.8 s with two. The main line's own clean-clone `.ci/run` of commit 35a8eaa, started on the same machine when this one ended, took 6391 s and 536.2 CPU-minutes (31,885 s user and 284 s system) and failed: its 150 Hz channel run had not finished after its bench's 90 minutes, so eeg_gain gave no value, and the four leaf configurations passed. It took 1575 to 1695 s for each of its 1 kHz channel runs, against 1243 to 1333 s here, and it simulates twelve of them (six for the gain rows and six again for the agreement bench). On the same machine this commit's CI thus took 31% less CPU than the main line's, which is itself a lower bound, since that run stopped its 150 Hz run at 5400 s. Scaled by the main line's 536.2 against its 148.6 CPU-minutes on the other machine, this run would take about 103 CPU-minutes there; that figure is an estimate, not a measurement.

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
| `benches/` | ngspice decks, the amplifier fixture `ia_fixture.sp` that the amplifier benches include, the command benches that trim each part first, the model and agreement benches, and the logic testbenches with their runner |
| `trim/` | `rovelle_trim.py`, the production trim procedure, and `model_part.py`, a part on the model for its tests |
| `tools/` | `gmid.py` (gm/ID tables from ngspice sweeps), `cells2spice.py` (synthesised logic as kit-cell SPICE), `wire_loads.py`, `crossings.py`, `montecarlo.py`, `plots.py`, `results.py` |
| `signoff/` | `rovelle.toml` (the channel, kind models) and one configuration of kind analog for each drawn leaf (`rovelle_ia_core.toml`, `rovelle_ota.toml`, `rovelle_gain_div.toml`, `rovelle_trim_dac.toml`, `rovelle_bias.toml`, `rovelle_biquad_sc.toml`, `rovelle_phase_buf.toml`), each with its locked limits, the locked limits of the top, which is not assembled yet, and the list of open items |
| `sim/`, `crossings/` | configurations for design runs outside CI |
| `tests/` | pytest of our own Python, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design failures, crossings, Monte Carlo record |
