# Crossings

We run each block's shortest testbench once at the crossings of the specification's ranges: slow transistors at 0 C and fast ones at 70 C, each at both ends of the supply, and the passives at the corner opposite the transistors. CI does not run these corners. The figures come from the schematics with junction areas and the estimated wire loads of tools/wire_loads.py, and were written by `make crossings` on 2026-12-23. The wire loads are fixed capacitors, so they do not follow the capacitor corner.

| Crossing | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v62_0c | ss | 1.62 | 0 | high |
| ss_1v98_0c | ss | 1.98 | 0 | high |
| ff_1v62_70c | ff | 1.62 | 70 | low |
| ff_1v98_70c | ff | 1.98 | 70 | low |
| ss_1v62_0c_rclow | ss | 1.62 | 0 | low |
| ff_1v98_70c_rchigh | ff | 1.98 | 70 | high |

A state is met or missed against the row's limit, and recorded for a row without one. Rows with an `at` sweep or mismatch samples give their worst point, which Where names, and the trim rows hold two trimmed samples. The trim rows sweep the supply themselves, so both supply ends of one process give the same trim figures.

| Blocks | Testbench | Crossing | Row | Figure | Unit | Where | State |
|---|---|---|---|---|---|---|---|
| biquad, phase_buf | biquad | ss_1v62_0c | biquad_q | 0.70802 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v62_0c | biquad_droop | -0.25954 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v98_0c | biquad_q | 0.71023 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v98_0c | biquad_droop | -0.25334 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v62_70c | biquad_q | 0.70839 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v62_70c | biquad_droop | -0.25577 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v98_70c | biquad_q | 0.71054 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v98_70c | biquad_droop | -0.24839 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v62_0c_rclow | biquad_q | 0.70759 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ss_1v62_0c_rclow | biquad_droop | -0.26254 | dB |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v98_70c_rchigh | biquad_q | 0.70941 |  |  | recorded (stretch) on the schematic |
| biquad, phase_buf | biquad | ff_1v98_70c_rchigh | biquad_droop | -0.25641 | dB |  | recorded (stretch) on the schematic |
| ota | stability | ss_1v62_0c | stability | 65.07 | deg |  | met on the schematic |
| ota | stability | ss_1v98_0c | stability | 65.298 | deg |  | met on the schematic |
| ota | stability | ff_1v62_70c | stability | 65.953 | deg |  | met on the schematic |
| ota | stability | ff_1v98_70c | stability | 66.023 | deg |  | met on the schematic |
| ota | stability | ss_1v62_0c_rclow | stability | 62.551 | deg |  | met on the schematic |
| ota | stability | ff_1v98_70c_rchigh | stability | 68.609 | deg |  | met on the schematic |
| trim_dac | trim | ss_1v62_0c | offset_trimmed | 0.17626 | mV | temp=0 vdd=1.62 sample 2 | met on the schematic |
| trim_dac | trim | ss_1v62_0c | offset_untrimmed | 0.56086 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ss_1v98_0c | offset_trimmed | 0.17626 | mV | temp=0 vdd=1.62 sample 2 | met on the schematic |
| trim_dac | trim | ss_1v98_0c | offset_untrimmed | 0.56086 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ff_1v62_70c | offset_trimmed | 0.17015 | mV | temp=0 vdd=1.62 sample 2 | met on the schematic |
| trim_dac | trim | ff_1v62_70c | offset_untrimmed | 0.57207 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ff_1v98_70c | offset_trimmed | 0.17015 | mV | temp=0 vdd=1.62 sample 2 | met on the schematic |
| trim_dac | trim | ff_1v98_70c | offset_untrimmed | 0.57207 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ss_1v62_0c_rclow | offset_trimmed | 0.18865 | mV | temp=0 vdd=1.62 sample 2 | met on the schematic |
| trim_dac | trim | ss_1v62_0c_rclow | offset_untrimmed | 0.58255 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| trim_dac | trim | ff_1v98_70c_rchigh | offset_trimmed | 0.16419 | mV | temp=70 vdd=1.62 sample 2 | met on the schematic |
| trim_dac | trim | ff_1v98_70c_rchigh | offset_untrimmed | 0.55658 | mV | temp=0 vdd=1.62 sample 1 | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v62_0c | noise | 1.3451 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v62_0c | noise_stretch | 1.3451 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v98_0c | noise | 1.3456 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v98_0c | noise_stretch | 1.3456 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v62_70c | noise | 1.2848 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v62_70c | noise_stretch | 1.2848 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v98_70c | noise | 1.2838 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v98_70c | noise_stretch | 1.2838 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v62_0c_rclow | noise | 1.2713 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ss_1v62_0c_rclow | noise_stretch | 1.2713 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v98_70c_rchigh | noise | 1.365 | uVrms | temp=70 | met on the schematic |
| ia_core, gain_div, trim_dac | noise | ff_1v98_70c_rchigh | noise_stretch | 1.365 | uVrms | temp=70 | met (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ss_1v62_0c | ia_gain_52 | 51.95 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ss_1v98_0c | ia_gain_52 | 51.994 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ff_1v62_70c | ia_gain_52 | 51.975 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ff_1v98_70c | ia_gain_52 | 52.027 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ss_1v62_0c_rclow | ia_gain_52 | 51.944 | dB |  | recorded (stretch) on the schematic |
| ia_core, gain_div, trim_dac | ia_ac | ff_1v98_70c_rchigh | ia_gain_52 | 52.026 | dB |  | recorded (stretch) on the schematic |
| bias | startup | ss_1v62_0c | startup | 13.387 | us |  | met on the schematic |
| bias | startup | ss_1v98_0c | startup | 12.669 | us |  | met on the schematic |
| bias | startup | ff_1v62_70c | startup | 5.5263 | us |  | met on the schematic |
| bias | startup | ff_1v98_70c | startup | 6.5629 | us |  | met on the schematic |
| bias | startup | ss_1v62_0c_rclow | startup | 8.9507 | us |  | met on the schematic |
| bias | startup | ff_1v98_70c_rchigh | startup | 9.0969 | us |  | met on the schematic |
| bias | startup_offset | ss_1v62_0c | startup_core_offset | 12.695 | us |  | met on the schematic |
| bias | startup_offset | ss_1v98_0c | startup_core_offset | 14.918 | us |  | met on the schematic |
| bias | startup_offset | ff_1v62_70c | startup_core_offset | 6.1506 | us |  | met on the schematic |
| bias | startup_offset | ff_1v98_70c | startup_core_offset | 8.8904 | us |  | met on the schematic |
| bias | startup_offset | ss_1v62_0c_rclow | startup_core_offset | 9.3989 | us |  | met on the schematic |
| bias | startup_offset | ff_1v98_70c_rchigh | startup_core_offset | 13.579 | us |  | met on the schematic |
