| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first-integrator OTA DC gain (extracted layout) | at least 55 |  | dB |  |  |  | not measured |
| frontend_settle_vbe1 at -20 C and 110 C (schematic) | at most 100 | 62.8 | ns | ff_low_hot temp=-20 | 61.0 | 62.8 | met on the schematic |
