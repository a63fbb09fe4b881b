| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of every feedback amplifier in its own loop: balancing loop in both ranges, each biquad integrator, reference buffer | at least 45 | 41.5 | deg | ff_1v62_70c | 41.5 | 97.2 | missed on the schematic |
