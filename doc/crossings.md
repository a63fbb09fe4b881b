# Crossings

We run each block's shortest testbench once at the crossings of the specification's ranges: slow transistors at 0 C and fast ones at 70 C, each at both ends of the supply, and the passives at the corner opposite the transistors. The process skews sf and fs (the kit's names) run at 1.62 V and 0 C and at 1.98 V and 70 C, with the 1 kHz band channel in both ranges and ten trimmed mismatch samples of PSRR among their testbenches. CI does not run these corners. The drawn leaves (ia_core, ota, gain_div, trim_dac) are simulated from their extractions with parallel fingers merged, and the other blocks from their schematics with junction areas and the estimated wire loads of tools/wire_loads.py. The figures were written by `make crossings` on 2026-12-24, from commit f83773b. The wire loads are fixed capacitors, so they do not follow the capacitor corner.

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
| biquad, phase_buf | biquad | ss_1v62_0c | biquad_droop | -0.27592 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v98_0c | biquad_q | 0.70568 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v98_0c | biquad_droop | -0.27486 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v62_70c | biquad_q | 0.7062 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v62_70c | biquad_droop | -0.26833 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v98_70c | biquad_q | 0.70878 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v98_70c | biquad_droop | -0.25943 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v62_0c_rclow | biquad_q | 0.70643 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v62_0c_rclow | biquad_droop | -0.26712 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v98_70c_rchigh | biquad_q | 0.71008 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v98_70c_rchigh | biquad_droop | -0.25329 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | sf_1v62_0c | gain_sigma | 0.069508 | dB | , sigma of 10 samples | met on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | sf_1v62_0c | ia_gain_52 | 52.067 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | sf_1v98_70c | gain_sigma | 0.059548 | dB | , sigma of 10 samples | met on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | sf_1v98_70c | ia_gain_52 | 52.06 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | fs_1v62_0c | gain_sigma | 0.06693 | dB | , sigma of 10 samples | met on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | fs_1v62_0c | ia_gain_52 | 52.06 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | fs_1v98_70c | gain_sigma | 0.051407 | dB | , sigma of 10 samples | met on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | fs_1v98_70c | ia_gain_52 | 52.09 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ss_1v62_0c | gain_sigma | 0.07127 | dB | , sigma of 10 samples | met on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ss_1v62_0c | ia_gain_52 | 51.947 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ss_1v98_0c | gain_sigma | 0.07033 | dB | , sigma of 10 samples | met on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ss_1v98_0c | ia_gain_52 | 51.961 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ff_1v62_70c | gain_sigma | 0.056724 | dB | , sigma of 10 samples | met on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ff_1v62_70c | ia_gain_52 | 52.137 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ff_1v98_70c | gain_sigma | 0.054576 | dB | , sigma of 10 samples | met on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ff_1v98_70c | ia_gain_52 | 52.158 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ss_1v62_0c_rclow | gain_sigma | 0.062338 | dB | , sigma of 10 samples | met on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ss_1v62_0c_rclow | ia_gain_52 | 51.939 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ff_1v98_70c_rchigh | gain_sigma | 0.058939 | dB | , sigma of 10 samples | met on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ff_1v98_70c_rchigh | ia_gain_52 | 52.211 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v62_0c | noise | 1.2024 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v62_0c | noise_stretch | 1.2024 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v98_0c | noise | 1.2038 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v98_0c | noise_stretch | 1.2038 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v62_70c | noise | 1.1492 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v62_70c | noise_stretch | 1.1492 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v98_70c | noise | 1.1501 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v98_70c | noise_stretch | 1.1501 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v62_0c_rclow | noise | 1.15 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v62_0c_rclow | noise_stretch | 1.15 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v98_70c_rchigh | noise | 1.2031 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v98_70c_rchigh | noise_stretch | 1.2031 | uVrms | temp=70 | met (stretch) on the schematic |
| ota | stability | sf_1v62_0c | stability | 63.593 | deg |  | met on the schematic |
| ota | stability | sf_1v62_0c | loop_gain | 56.713 | dB |  | met on the schematic |
| ota | stability | sf_1v98_70c | stability | 67.697 | deg |  | met on the schematic |
| ota | stability | sf_1v98_70c | loop_gain | 56.462 | dB |  | met on the schematic |
| ota | stability | fs_1v62_0c | stability | 63.514 | deg |  | met on the schematic |
| ota | stability | fs_1v62_0c | loop_gain | 55.124 | dB |  | met on the schematic |
| ota | stability | fs_1v98_70c | stability | 66.727 | deg |  | met on the schematic |
| ota | stability | fs_1v98_70c | loop_gain | 50.231 | dB |  | met on the schematic |
| ota | stability | ss_1v62_0c | stability | 65.216 | deg |  | met on the schematic |
| ota | stability | ss_1v62_0c | loop_gain | 56.764 | dB |  | met on the schematic |
| ota | stability | ss_1v98_0c | stability | 65.469 | deg |  | met on the schematic |
| ota | stability | ss_1v98_0c | loop_gain | 56.799 | dB |  | met on the schematic |
| ota | stability | ff_1v62_70c | stability | 65.796 | deg |  | met on the schematic |
| ota | stability | ff_1v62_70c | loop_gain | 52.855 | dB |  | met on the schematic |
| ota | stability | ff_1v98_70c | stability | 65.855 | deg |  | met on the schematic |
| ota | stability | ff_1v98_70c | loop_gain | 52.95 | dB |  | met on the schematic |
| ota | stability | ss_1v62_0c_rclow | stability | 62.677 | deg |  | met on the schematic |
| ota | stability | ss_1v62_0c_rclow | loop_gain | 56.821 | dB |  | met on the schematic |
| ota | stability | ff_1v98_70c_rchigh | stability | 68.388 | deg |  | met on the schematic |
| ota | stability | ff_1v98_70c_rchigh | loop_gain | 53.186 | dB |  | met on the schematic |
| bias | startup | ss_1v62_0c | startup | 26.237 | us |  | met on the schematic |
| bias | startup | ss_1v62_0c | wake_up | 28.911 | us |  | met on the schematic |
| bias | startup | ss_1v98_0c | startup | 19.489 | us |  | met on the schematic |
| bias | startup | ss_1v98_0c | wake_up | 22.594 | us |  | met on the schematic |
| bias | startup | ff_1v62_70c | startup | 12.39 | us |  | met on the schematic |
| bias | startup | ff_1v62_70c | wake_up | 11.806 | us |  | met on the schematic |
| bias | startup | ff_1v98_70c | startup | 10.002 | us |  | met on the schematic |
| bias | startup | ff_1v98_70c | wake_up | 11.527 | us |  | met on the schematic |
| bias | startup | ss_1v62_0c_rclow | startup | 17.74 | us |  | met on the schematic |
| bias | startup | ss_1v62_0c_rclow | wake_up | 19.343 | us |  | met on the schematic |
| bias | startup | ff_1v98_70c_rchigh | startup | 14.834 | us |  | met on the schematic |
| bias | startup | ff_1v98_70c_rchigh | wake_up | 15.705 | us |  | met on the schematic |
| bias | startup_offset | ss_1v62_0c | startup_core_offset | 34.468 | us |  | met on the schematic |
| bias | startup_offset | ss_1v98_0c | startup_core_offset | 25.55 | us |  | met on the schematic |
| bias | startup_offset | ff_1v62_70c | startup_core_offset | 15.822 | us |  | met on the schematic |
| bias | startup_offset | ff_1v98_70c | startup_core_offset | 10.746 | us |  | met on the schematic |
| bias | startup_offset | ss_1v62_0c_rclow | startup_core_offset | 19.895 | us |  | met on the schematic |
| bias | startup_offset | ff_1v98_70c_rchigh | startup_core_offset | 16.747 | us |  | met on the schematic |
| trim_dac | trim | ss_1v62_0c | offset_trimmed | 0.2459 | mV | temp=0 vdd=1.98 sample 1 | met on the schematic |
| trim_dac | trim | ss_1v62_0c | offset_untrimmed | -1.2554 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ss_1v98_0c | offset_trimmed | 0.2459 | mV | temp=0 vdd=1.98 sample 1 | met on the schematic |
| trim_dac | trim | ss_1v98_0c | offset_untrimmed | -1.2554 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ff_1v62_70c | offset_trimmed | 0.12722 | mV | temp=0 vdd=1.98 sample 1 | met on the schematic |
| trim_dac | trim | ff_1v62_70c | offset_untrimmed | -1.3181 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ff_1v98_70c | offset_trimmed | 0.12722 | mV | temp=0 vdd=1.98 sample 1 | met on the schematic |
| trim_dac | trim | ff_1v98_70c | offset_untrimmed | -1.3181 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ss_1v62_0c_rclow | offset_trimmed | 0.11048 | mV | temp=0 vdd=1.98 sample 1 | met on the schematic |
| trim_dac | trim | ss_1v62_0c_rclow | offset_untrimmed | -1.3653 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ff_1v98_70c_rchigh | offset_trimmed | 0.2597 | mV | temp=0 vdd=1.98 sample 1 | met on the schematic |
| trim_dac | trim | ff_1v98_70c_rchigh | offset_untrimmed | -1.2081 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| every block | channel_1k | sf_1v62_0c | crossing_gain_40 | 39.819 | dB | band_hz=1000 range_db=40 tone_hz=500 | met on the schematic |
| every block | channel_1k | sf_1v62_0c | crossing_gain_52 | 51.844 | dB | band_hz=1000 range_db=52 tone_hz=500 | met on the schematic |
| every block | channel_1k | sf_1v98_70c | crossing_gain_40 | 39.823 | dB | band_hz=1000 range_db=40 tone_hz=500 | met on the schematic |
| every block | channel_1k | sf_1v98_70c | crossing_gain_52 | 51.846 | dB | band_hz=1000 range_db=52 tone_hz=500 | met on the schematic |
| every block | channel_1k | fs_1v62_0c | crossing_gain_40 | 39.815 | dB | band_hz=1000 range_db=40 tone_hz=500 | met on the schematic |
| every block | channel_1k | fs_1v62_0c | crossing_gain_52 | 51.837 | dB | band_hz=1000 range_db=52 tone_hz=500 | met on the schematic |
| every block | channel_1k | fs_1v98_70c | crossing_gain_40 | 39.862 | dB | band_hz=1000 range_db=40 tone_hz=500 | met on the schematic |
| every block | channel_1k | fs_1v98_70c | crossing_gain_52 | 51.873 | dB | band_hz=1000 range_db=52 tone_hz=500 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | sf_1v62_0c | psrr | 101.18 | dB | temp=0 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | sf_1v62_0c | psrr_mismatch | 81.224 | dB | sample 8 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | sf_1v98_70c | psrr | 107.64 | dB | temp=0 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | sf_1v98_70c | psrr_mismatch | 100.16 | dB | sample 10 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | fs_1v62_0c | psrr | 105.81 | dB | temp=0 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | fs_1v62_0c | psrr_mismatch | 95.805 | dB | sample 10 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | fs_1v98_70c | psrr | 108.15 | dB | temp=0 | met on the schematic |
| ia_core, ota, gain_div, trim_dac | psrr | fs_1v98_70c | psrr_mismatch | 70.073 | dB | sample 1 | met on the schematic |
