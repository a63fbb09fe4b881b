| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reference start-up after fast and slow supply ramps: time from the end of the ramp until VREF stays within 10% of 0.6 V and the bias current within 10% of its final value | at most 100 |  | us |  |  |  | not measured |
