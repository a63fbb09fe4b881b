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
The table below is the spec check that `signoff run signoff/rovelle.toml` (the sign-off step of CI) wrote in a `.ci/run` of commit b9048ea on a clean clone. Every figure comes from the schematic, since no block is drawn yet. Rows that are not measured yet are listed in `signoff/pending`, so the verdict is SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred noise 0.5-150 Hz, 52 dB range, amplifier with its bias, core extracted | at most 5 | 1.3276 | uVrms | ss_1v62_0c temp=70 | 1.2206 | 1.3276 | met on the schematic |
| Input-referred noise 0.5-150 Hz, 52 dB range, stretch | at most 3 | 1.3276 | uVrms | ss_1v62_0c temp=70 | 1.2206 | 1.3276 | met on the schematic (stretch) |
| Sampled and folded noise of the biquad, input-referred, 52 dB range, estimated from .noise | no limit | 1.0706 | uVrms | tt | 0.94278 | 1.2074 | measured on the schematic (stretch) |
| CMRR at 50 Hz at the amplifier output, 52 dB range, balanced source impedance, worst mismatch sample, core extracted | at least 85 | 99.739 | dB | tt sample 5 | 99.739 | 139.65 | met on the schematic |
| CMRR at 50 Hz, stretch | at least 100 | 99.739 | dB | tt sample 5 | 99.739 | 139.65 | missed on the schematic (stretch) |
| Input-referred PSRR at 50 Hz, 52 dB range, transistors | at least 70 | 98.793 | dB | ff_1v98_70c temp=70 | 98.793 | 110.27 | met on the schematic |
| Input-referred offset after trim, 52 dB range, over supply and temperature; each process corner trimmed once at 1.8 V and 27 C | at most 0.5 | 0.21987 | mV | ss_1v62_0c temp=0 vdd=1.62 sample 6 | 1.7958e-05 | 0.21987 | met on the schematic |
| Input-referred offset before trim, 52 dB range, reported | no limit | 0.55156 | mV | tt temp=0 vdd=1.62 sample 1 | -0.90808 | 0.70795 | measured on the schematic (stretch) |
| Phase margin of every feedback amplifier in its own loop: balancing loop in both ranges, each biquad integrator, reference buffer | at least 45 | 65.768 | deg | ss_1v62_0c | 65.768 | 96.873 | met on the schematic |
| Reference start-up after fast and slow supply ramps: time from the end of the ramp until VREF stays within 10% of 0.6 V and the bias current within 10% of its final value | at most 100 | 10.385 | us | ss_1v62_0c | 0 | 10.385 | met on the schematic |
| Channel gain at 500 Hz, 1 kHz band, 40 dB range, whole circuit with its logic | at least 39.2, at most 40.2 | 39.881 | dB | ff_1v98_70c band_hz=1000 range_db=40 tone_hz=500 | 39.713 | 39.881 | met on the schematic |
| Channel gain at 500 Hz, 1 kHz band, 52 dB range, whole circuit with its logic | at least 51.2, at most 52.2 | 51.815 | dB | tt band_hz=1000 range_db=52 tone_hz=500 | 51.732 | 51.815 | met on the schematic |
| Channel gain at 100 Hz, 150 Hz band, 52 dB range, whole circuit with its logic | at least 50.5, at most 51.8 | 51.254 | dB | tt band_hz=150 range_db=52 tone_hz=100 | 51.254 | 51.254 | met on the schematic |
| Supply current with the logic running, both bands | at most 90 | 36.989 | uA | tt | 36.912 | 36.989 | met on the schematic |
| Filter -3 dB corner, 150 Hz band, model from block simulations | at least 142.5, at most 157.5 |  | Hz |  |  |  | not measured |
| Filter -3 dB corner, 1 kHz band, model from block simulations | at least 950, at most 1050 |  | Hz |  |  |  | not measured |
| Model gain at 500 Hz, 1 kHz band, against the whole circuit on transistors, both ranges | at most 0.2 |  | dB |  |  |  | not measured |
| Failures of the self-checking logic testbench around the model | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset, Icarus Verilog | at most 0 |  |  |  |  |  | not measured |
| Routing violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Reference start-up with a worst-case offset of each sign on the bandgap core's amplifier | at most 100 | 10.891 | us | ss_1v62_0c | 0 | 10.891 | met on the schematic |
| CMRR at 50 Hz of a part with a planted +3 mV input offset, trimmed first | at least 85 | 123.05 | dB | tt | 123.05 | 123.05 | met on the schematic |
| Offset after trim of a part with a planted +5 mV input offset, trimmed at 1.8 V and 27 C, read over supply and temperature | at most 0.5 | 0.058697 | mV | tt temp=0 vdd=1.62 | 0.045463 | 0.058697 | met on the schematic |
| Biquad Q from its block transient, 1 kHz band, recorded at every corner | no limit | 0.70701 |  | tt | 0.70701 | 0.70846 | measured on the schematic (stretch) |
| Biquad gain at 500 Hz from its block transient, 1 kHz band, recorded at every corner | no limit | -0.26294 | dB | tt | -0.26294 | -0.25907 | measured on the schematic (stretch) |
| Amplifier recovery after a 1 ms differential step that rails OUT_IA either way, 40 dB range | no limit | 9.385 | us | tt | 6.3309 | 12.866 | measured on the schematic (stretch) |
| Amplifier gain at 500 Hz from the electrodes to OUT_IA, 52 dB range, small-signal | no limit | 52.034 | dB | tt | 51.956 | 52.034 | measured on the schematic (stretch) |
<!-- RESULTS END -->

This table predates the drawn input stage and the estimated wire loads. The figures of those changes that have been run are in doc/design_review.rst, doc/failures.md and doc/crossings.md.

The real-number model, the logic testbench and the logic's OpenROAD flow are not built yet.

## Getting started

The machine needs ngspice 45 with XSPICE and the Icarus shim (d_cosim), Icarus Verilog 13, Yosys, Magic, Netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3.11 and `signoff`. `signoff` is the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all of the set-up on a fresh machine. The first builds the clock logic and the drawn input stage, then runs the channel at the typical corner in the 1 kHz band, both ranges side by side, and prints the gain and VREF's error at the sampling instants in each (about 6 minutes on two cores). The second builds everything (gm/ID tables, logic, synthesised cells, layout), runs the Python tests and then `signoff run` on each configuration in `signoff/`, side by side.

```
make channel
make check
```

`make channel-eeg` runs the 150 Hz band in the 52 dB range the same way (about 27 minutes on one core). `make plots` redraws the datasheet's plots from bench runs, `make layout-image` redraws the layout picture, and `make crossings` runs each block's shortest testbench at the crossings of the specification's ranges and writes `doc/crossings.md`. The design runs use `sim/rovelle_sim.toml` and `crossings/rovelle_crossings.toml`, which CI does not run.

CI runs `.ci/run`, which installs the Python packages and calls `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit per block, `rovelle_<block>.sp`, with estimated wire loads written by `tools/wire_loads.py` in every block that is not drawn |
| `layout/` | `rovelle_ia_core.py`, the gdstk script of the drawn input stage (writes `build/gds/rovelle_ia_core.gds`) |
| `rtl/` | `rovelle_clkgen.sv` |
| `benches/` | ngspice decks, the amplifier fixture `ia_fixture.sp` that the amplifier benches include, and the command benches that trim each part first |
| `trim/` | `rovelle_trim.py`, the production trim procedure |
| `tools/` | `gmid.py` (gm/ID tables from ngspice sweeps), `cells2spice.py` (synthesised logic as kit-cell SPICE), `wire_loads.py`, `crossings.py`, `plots.py`, `results.py` |
| `signoff/` | `rovelle.toml` (the channel, kind models) and `rovelle_ia_core.toml` (the drawn input stage, kind analog), each with its locked limits, and the list of open items |
| `sim/`, `crossings/` | configurations for design runs outside CI |
| `tests/` | pytest of our own Python, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design failures, crossings |
