# Crossings

We run each block's shortest testbench once at the crossings of the specification's ranges: slow transistors at 0 C and fast ones at 70 C, each at both ends of the supply, and the passives at the corner opposite the transistors. The process skews sf and fs (the kit's names) run at 1.62 V and 0 C and at 1.98 V and 70 C, with the 1 kHz band channel in both ranges and ten trimmed mismatch samples of PSRR among their testbenches. CI does not run these corners. The drawn leaves (ia_core, ota, gain_div, trim_dac) are simulated from their extractions with parallel fingers merged, and the other blocks from their schematics with junction areas and the estimated wire loads of tools/wire_loads.py. The figures were written by `make crossings` on 2026-12-24. The wire loads are fixed capacitors, so they do not follow the capacitor corner.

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
| biquad, phase_buf | biquad | ss_1v62_0c | biquad_q | 0.70484 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v62_0c | biquad_droop | -0.2758 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v98_0c | biquad_q | 0.70599 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v98_0c | biquad_droop | -0.27401 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v62_70c | biquad_q | 0.70621 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v62_70c | biquad_droop | -0.26833 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v98_70c | biquad_q | 0.708 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v98_70c | biquad_droop | -0.26261 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v62_0c_rclow | biquad_q | 0.70648 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v62_0c_rclow | biquad_droop | -0.26672 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v98_70c_rchigh | biquad_q | 0.70945 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v98_70c_rchigh | biquad_droop | -0.25594 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | sf_1v62_0c | ia_gain_52 | 52.171 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | sf_1v98_70c | ia_gain_52 | 52.137 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | fs_1v62_0c | ia_gain_52 | 51.91 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | fs_1v98_70c | ia_gain_52 | 52.037 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ss_1v62_0c | ia_gain_52 | 52.005 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ss_1v98_0c | ia_gain_52 | 52.049 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ff_1v62_70c | ia_gain_52 | 52.064 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ff_1v98_70c | ia_gain_52 | 52.109 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ss_1v62_0c_rclow | ia_gain_52 | 51.994 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ff_1v98_70c_rchigh | ia_gain_52 | 52.119 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v62_0c | noise | 1.3194 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v62_0c | noise_stretch | 1.3194 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v98_0c | noise | 1.3201 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v98_0c | noise_stretch | 1.3201 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v62_70c | noise | 1.2654 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v62_70c | noise_stretch | 1.2654 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v98_70c | noise | 1.2655 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v98_70c | noise_stretch | 1.2655 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v62_0c_rclow | noise | 1.2547 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v62_0c_rclow | noise_stretch | 1.2547 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v98_70c_rchigh | noise | 1.3324 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v98_70c_rchigh | noise_stretch | 1.3324 | uVrms | temp=70 | met (stretch) on the schematic |
| ota | stability | sf_1v62_0c | stability | 63.355 | deg |  | met on the schematic |
| ota | stability | sf_1v62_0c | loop_gain | 56.296 | dB |  | met on the schematic |
| ota | stability | sf_1v98_70c | stability | 67.897 | deg |  | met on the schematic |
| ota | stability | sf_1v98_70c | loop_gain | 55.897 | dB |  | met on the schematic |
| ota | stability | fs_1v62_0c | stability | 63.45 | deg |  | met on the schematic |
| ota | stability | fs_1v62_0c | loop_gain | 54.333 | dB |  | met on the schematic |
| ota | stability | fs_1v98_70c | stability | 67.026 | deg |  | met on the schematic |
| ota | stability | fs_1v98_70c | loop_gain | 48.615 | dB |  | met on the schematic |
| ota | stability | ss_1v62_0c | stability | 65.07 | deg |  | met on the schematic |
| ota | stability | ss_1v62_0c | loop_gain | 56.226 | dB |  | met on the schematic |
| ota | stability | ss_1v98_0c | stability | 65.298 | deg |  | met on the schematic |
| ota | stability | ss_1v98_0c | loop_gain | 56.29 | dB |  | met on the schematic |
| ota | stability | ff_1v62_70c | stability | 65.953 | deg |  | met on the schematic |
| ota | stability | ff_1v62_70c | loop_gain | 51.783 | dB |  | met on the schematic |
| ota | stability | ff_1v98_70c | stability | 66.023 | deg |  | met on the schematic |
| ota | stability | ff_1v98_70c | loop_gain | 51.906 | dB |  | met on the schematic |
| ota | stability | ss_1v62_0c_rclow | stability | 62.551 | deg |  | met on the schematic |
| ota | stability | ss_1v62_0c_rclow | loop_gain | 56.248 | dB |  | met on the schematic |
| ota | stability | ff_1v98_70c_rchigh | stability | 68.609 | deg |  | met on the schematic |
| ota | stability | ff_1v98_70c_rchigh | loop_gain | 52.038 | dB |  | met on the schematic |
| bias | startup | ss_1v62_0c | startup | 11.663 | us |  | met on the schematic |
| bias | startup | ss_1v98_0c | startup | 13.937 | us |  | met on the schematic |
| bias | startup | ff_1v62_70c | startup | 5.6238 | us |  | met on the schematic |
| bias | startup | ff_1v98_70c | startup | 6.5449 | us |  | met on the schematic |
| bias | startup | ss_1v62_0c_rclow | startup | 9.0877 | us |  | met on the schematic |
| bias | startup | ff_1v98_70c_rchigh | startup | 11.224 | us |  | met on the schematic |
| bias | startup_offset | ss_1v62_0c | startup_core_offset | 12.609 | us |  | met on the schematic |
| bias | startup_offset | ss_1v98_0c | startup_core_offset | 12.899 | us |  | met on the schematic |
| bias | startup_offset | ff_1v62_70c | startup_core_offset | 6.2499 | us |  | met on the schematic |
| bias | startup_offset | ff_1v98_70c | startup_core_offset | 8.5263 | us |  | met on the schematic |
| bias | startup_offset | ss_1v62_0c_rclow | startup_core_offset | 9.3471 | us |  | met on the schematic |
| bias | startup_offset | ff_1v98_70c_rchigh | startup_core_offset | 11.638 | us |  | met on the schematic |
| trim_dac | trim | ss_1v62_0c | offset_trimmed | 0.17006 | mV | temp=0 vdd=1.98 sample 1 | met on the schematic |
| trim_dac | trim | ss_1v62_0c | offset_untrimmed | 1.1953 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ss_1v98_0c | offset_trimmed | 0.17006 | mV | temp=0 vdd=1.98 sample 1 | met on the schematic |
| trim_dac | trim | ss_1v98_0c | offset_untrimmed | 1.1953 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ff_1v62_70c | offset_trimmed | 0.1963 | mV | temp=70 vdd=1.62 sample 1 | met on the schematic |
| trim_dac | trim | ff_1v62_70c | offset_untrimmed | 1.2459 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ff_1v98_70c | offset_trimmed | 0.1963 | mV | temp=70 vdd=1.62 sample 1 | met on the schematic |
| trim_dac | trim | ff_1v98_70c | offset_untrimmed | 1.2459 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ss_1v62_0c_rclow | offset_trimmed | 0.16372 | mV | temp=0 vdd=1.98 sample 1 | met on the schematic |
| trim_dac | trim | ss_1v62_0c_rclow | offset_untrimmed | 1.1805 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ff_1v98_70c_rchigh | offset_trimmed | 0.18545 | mV | temp=70 vdd=1.62 sample 1 | met on the schematic |
| trim_dac | trim | ff_1v98_70c_rchigh | offset_untrimmed | 1.2607 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| every block | channel_1k | sf_1v62_0c | crossing_gain_40 | 39.923 | dB | band_hz=1000 range_db=40 tone_hz=500 | met on the schematic |
| every block | channel_1k | sf_1v62_0c | crossing_gain_52 | 51.945 | dB | band_hz=1000 range_db=52 tone_hz=500 | met on the schematic |
| every block | channel_1k | sf_1v98_70c | crossing_gain_40 | 39.901 | dB | band_hz=1000 range_db=40 tone_hz=500 | met on the schematic |
| every block | channel_1k | sf_1v98_70c | crossing_gain_52 | 51.921 | dB | band_hz=1000 range_db=52 tone_hz=500 | met on the schematic |
| every block | channel_1k | fs_1v62_0c | crossing_gain_40 | 39.668 | dB | band_hz=1000 range_db=40 tone_hz=500 | met on the schematic |
| every block | channel_1k | fs_1v62_0c | crossing_gain_52 | 51.69 | dB | band_hz=1000 range_db=52 tone_hz=500 | met on the schematic |
| every block | channel_1k | fs_1v98_70c | crossing_gain_40 | 39.815 | dB | band_hz=1000 range_db=40 tone_hz=500 | met on the schematic |
| every block | channel_1k | fs_1v98_70c | crossing_gain_52 | 51.825 | dB | band_hz=1000 range_db=52 tone_hz=500 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | sf_1v62_0c | psrr | 104.86 | dB | temp=0 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | sf_1v62_0c | psrr_mismatch | 68.114 | dB | sample 2 | missed on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | sf_1v98_70c | psrr | 105.06 | dB | temp=0 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | sf_1v98_70c | psrr_mismatch | 96.492 | dB | sample 6 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | fs_1v62_0c | psrr | 108.66 | dB | temp=0 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | fs_1v62_0c | psrr_mismatch | 90.374 | dB | sample 2 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | fs_1v98_70c | psrr | 110.13 | dB | temp=0 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | fs_1v98_70c | psrr_mismatch | 78.636 | dB | sample 1 | met on the schematic |
