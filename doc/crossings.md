# Crossings

We run each block's shortest testbench once at the crossings of the specification's ranges: slow transistors at 0 C and fast ones at 70 C, each at both ends of the supply, and the passives at the corner opposite the transistors. The process skews sf and fs (the kit's names) run at 1.62 V and 0 C and at 1.98 V and 70 C, with the 1 kHz band channel in both ranges and ten trimmed mismatch samples of PSRR among their testbenches. CI does not run these corners. The drawn leaves (ia_core, ota, gain_div, trim_dac) are simulated from their extractions with parallel fingers merged, and the other blocks from their schematics with junction areas and the estimated wire loads of tools/wire_loads.py. The figures were written by `make crossings` on 2026-12-24, from commit 8b60f4a. The wire loads are fixed capacitors, so they do not follow the capacitor corner.

| Crossing | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v62_0c | ss | 1.62 | 0 | high |
| ss_1v98_0c | ss | 1.98 | 0 | high |
| ff_1v62_70c | ff | 1.62 | 70 | low |
| ff_1v98_70c | ff | 1.98 | 70 | low |
| ss_1v62_0c_rclow | ss | 1.62 | 0 | low |
| ff_1v98_70c_rchigh | ff | 1.98 | 70 | high |
| sf_1v62_0c | sf | 1.62 | 0 | typical |
| sf_1v98_70c | sf | 1.98 | 70 | typical |
| fs_1v62_0c | fs | 1.62 | 0 | typical |
| fs_1v98_70c | fs | 1.98 | 70 | typical |

A state is met or missed against the row's limit, and recorded for a row without one. Rows with an `at` sweep or mismatch samples give their worst point, which Where names, and the trim rows hold two trimmed samples. The trim rows sweep the supply themselves, so both supply ends of one process give the same trim figures.

| Blocks | Testbench | Crossing | Row | Figure | Unit | Where | State |
|---|---|---|---|---|---|---|---|
| biquad, phase_buf | biquad | ss_1v62_0c | biquad_q | 0.7047 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v62_0c | biquad_droop | -0.27595 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v98_0c | biquad_q | 0.70567 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v98_0c | biquad_droop | -0.27506 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v62_70c | biquad_q | 0.70617 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v62_70c | biquad_droop | -0.26839 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v98_70c | biquad_q | 0.70903 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v98_70c | biquad_droop | -0.25841 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v62_0c_rclow | biquad_q | 0.7064 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v62_0c_rclow | biquad_droop | -0.26728 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v98_70c_rchigh | biquad_q | 0.7102 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v98_70c_rchigh | biquad_droop | -0.25275 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | sf_1v62_0c | ia_gain_52 | 52.008 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | sf_1v98_70c | ia_gain_52 | 51.998 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | fs_1v62_0c | ia_gain_52 | 52.075 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | fs_1v98_70c | ia_gain_52 | 52.174 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ss_1v62_0c | ia_gain_52 | 51.96 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ss_1v98_0c | ia_gain_52 | 52.004 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ff_1v62_70c | ia_gain_52 | 52.1 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ff_1v98_70c | ia_gain_52 | 52.145 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ss_1v62_0c_rclow | ia_gain_52 | 51.955 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ff_1v98_70c_rchigh | ia_gain_52 | 52.16 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v62_0c | noise | 1.3208 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v62_0c | noise_stretch | 1.3208 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v98_0c | noise | 1.3215 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v98_0c | noise_stretch | 1.3215 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v62_70c | noise | 1.2655 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v62_70c | noise_stretch | 1.2655 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v98_70c | noise | 1.2656 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v98_70c | noise_stretch | 1.2656 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v62_0c_rclow | noise | 1.2561 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v62_0c_rclow | noise_stretch | 1.2561 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v98_70c_rchigh | noise | 1.3327 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v98_70c_rchigh | noise_stretch | 1.3327 | uVrms | temp=70 | met (stretch) on the schematic |
| ota | stability | sf_1v62_0c | stability | 63.355 | deg |  | met on the schematic |
| ota | stability | sf_1v62_0c | loop_gain | 56.155 | dB |  | met on the schematic |
| ota | stability | sf_1v98_70c | stability | 67.897 | deg |  | met on the schematic |
| ota | stability | sf_1v98_70c | loop_gain | 55.775 | dB |  | met on the schematic |
| ota | stability | fs_1v62_0c | stability | 63.45 | deg |  | met on the schematic |
| ota | stability | fs_1v62_0c | loop_gain | 54.5 | dB |  | met on the schematic |
| ota | stability | fs_1v98_70c | stability | 67.026 | deg |  | met on the schematic |
| ota | stability | fs_1v98_70c | loop_gain | 48.849 | dB |  | met on the schematic |
| ota | stability | ss_1v62_0c | stability | 65.07 | deg |  | met on the schematic |
| ota | stability | ss_1v62_0c | loop_gain | 56.183 | dB |  | met on the schematic |
| ota | stability | ss_1v98_0c | stability | 65.298 | deg |  | met on the schematic |
| ota | stability | ss_1v98_0c | loop_gain | 56.247 | dB |  | met on the schematic |
| ota | stability | ff_1v62_70c | stability | 65.953 | deg |  | met on the schematic |
| ota | stability | ff_1v62_70c | loop_gain | 51.872 | dB |  | met on the schematic |
| ota | stability | ff_1v98_70c | stability | 66.023 | deg |  | met on the schematic |
| ota | stability | ff_1v98_70c | loop_gain | 51.992 | dB |  | met on the schematic |
| ota | stability | ss_1v62_0c_rclow | stability | 62.551 | deg |  | met on the schematic |
| ota | stability | ss_1v62_0c_rclow | loop_gain | 56.213 | dB |  | met on the schematic |
| ota | stability | ff_1v98_70c_rchigh | stability | 68.609 | deg |  | met on the schematic |
| ota | stability | ff_1v98_70c_rchigh | loop_gain | 52.14 | dB |  | met on the schematic |
| bias | startup | ss_1v62_0c | startup | 9.3022 | us |  | met on the schematic |
| bias | startup | ss_1v98_0c | startup | 10.829 | us |  | met on the schematic |
| bias | startup | ff_1v62_70c | startup | 5.7655 | us |  | met on the schematic |
| bias | startup | ff_1v98_70c | startup | 8.0906 | us |  | met on the schematic |
| bias | startup | ss_1v62_0c_rclow | startup | 8.9276 | us |  | met on the schematic |
| bias | startup | ff_1v98_70c_rchigh | startup | 10.54 | us |  | met on the schematic |
| bias | startup_offset | ss_1v62_0c | startup_core_offset | 13.527 | us |  | met on the schematic |
| bias | startup_offset | ss_1v98_0c | startup_core_offset | 13.589 | us |  | met on the schematic |
| bias | startup_offset | ff_1v62_70c | startup_core_offset | 6.184 | us |  | met on the schematic |
| bias | startup_offset | ff_1v98_70c | startup_core_offset | 8.6317 | us |  | met on the schematic |
| bias | startup_offset | ss_1v62_0c_rclow | startup_core_offset | 9.5633 | us |  | met on the schematic |
| bias | startup_offset | ff_1v98_70c_rchigh | startup_core_offset | 13.82 | us |  | met on the schematic |
| trim_dac | trim | ss_1v62_0c | offset_trimmed | 0.038645 | mV | temp=70 vdd=1.98 sample 2 | met on the schematic |
| trim_dac | trim | ss_1v62_0c | offset_untrimmed | 0.20716 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ss_1v98_0c | offset_trimmed | 0.038645 | mV | temp=70 vdd=1.98 sample 2 | met on the schematic |
| trim_dac | trim | ss_1v98_0c | offset_untrimmed | 0.20716 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ff_1v62_70c | offset_trimmed | 0.054003 | mV | temp=70 vdd=1.98 sample 2 | met on the schematic |
| trim_dac | trim | ff_1v62_70c | offset_untrimmed | 0.21631 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ff_1v98_70c | offset_trimmed | 0.054003 | mV | temp=70 vdd=1.98 sample 2 | met on the schematic |
| trim_dac | trim | ff_1v98_70c | offset_untrimmed | 0.21631 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ss_1v62_0c_rclow | offset_trimmed | 0.059977 | mV | temp=70 vdd=1.98 sample 1 | met on the schematic |
| trim_dac | trim | ss_1v62_0c_rclow | offset_untrimmed | 0.23187 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ff_1v98_70c_rchigh | offset_trimmed | 0.036988 | mV | temp=70 vdd=1.98 sample 2 | met on the schematic |
| trim_dac | trim | ff_1v98_70c_rchigh | offset_untrimmed | 0.15399 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| every block | channel_1k | sf_1v62_0c | crossing_gain_40 | 39.762 | dB | band_hz=1000 range_db=40 tone_hz=500 | met on the schematic |
| every block | channel_1k | sf_1v62_0c | crossing_gain_52 | 51.785 | dB | band_hz=1000 range_db=52 tone_hz=500 | met on the schematic |
| every block | channel_1k | sf_1v98_70c | crossing_gain_40 | 39.764 | dB | band_hz=1000 range_db=40 tone_hz=500 | met on the schematic |
| every block | channel_1k | sf_1v98_70c | crossing_gain_52 | 51.786 | dB | band_hz=1000 range_db=52 tone_hz=500 | met on the schematic |
| every block | channel_1k | fs_1v62_0c | crossing_gain_40 | 39.831 | dB | band_hz=1000 range_db=40 tone_hz=500 | met on the schematic |
| every block | channel_1k | fs_1v62_0c | crossing_gain_52 | 51.852 | dB | band_hz=1000 range_db=52 tone_hz=500 | met on the schematic |
| every block | channel_1k | fs_1v98_70c | crossing_gain_40 | 39.95 | dB | band_hz=1000 range_db=40 tone_hz=500 | met on the schematic |
| every block | channel_1k | fs_1v98_70c | crossing_gain_52 | 51.957 | dB | band_hz=1000 range_db=52 tone_hz=500 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | sf_1v62_0c | psrr | 105.96 | dB | temp=0 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | sf_1v62_0c | psrr_mismatch | 69.256 | dB | sample 6 | missed on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | sf_1v98_70c | psrr | 106.89 | dB | temp=0 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | sf_1v98_70c | psrr_mismatch | 98.294 | dB | sample 3 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | fs_1v62_0c | psrr | 106.01 | dB | temp=0 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | fs_1v62_0c | psrr_mismatch | 91.56 | dB | sample 6 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | fs_1v98_70c | psrr | 107.19 | dB | temp=0 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | fs_1v98_70c | psrr_mismatch | 89.742 | dB | sample 9 | met on the schematic |
