| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth at maximum gain into 0.3 pF per side | at least 25 | 41.8 | MHz | slow_cold_cm_high | 41.8 | 41.8 | met on the schematic |
| V-I stage transconductance times R_deg, at codes 0 and 15 | at least 0.9, at most 1.1 |  |  |  |  |  | not measured |
