| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred noise 0.5-150 Hz, 52 dB range, amplifier with its bias, core extracted | at most 5 | 1.4121 | uVrms | ss_1v98_0c temp=70 | 1.3001 | 1.4121 | met on the schematic |
| Input-referred noise 0.5-150 Hz, 52 dB range, stretch | at most 3 | 3.25 | uVrms | ss_1v98_0c temp=0 | 1.3001 | 3.25 | missed on the schematic (stretch) |
| Amplifier gain at 500 Hz from the electrodes to OUT_IA, 52 dB range, small-signal | no limit | 52.01 | dB | ss_1v98_0c | 52.01 | 52.01 | measured on the schematic (stretch) |
