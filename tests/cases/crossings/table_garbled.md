| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reference start-up after fast and slow supply ramps: time from the end of the ramp until VREF stays within 10% of 0.6 V and the bias current within 10% of its final value | at most 100 | 9.4.1 | us | ss_1v98_0c | 0 | 9.4.1 | met on the schematic |
