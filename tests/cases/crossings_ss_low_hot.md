| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first-integrator OTA DC gain (extracted layout) | at least 55 | 62.0 | dB | ss_low_hot | 62.0 | 62.0 | met |
| frontend_settle_vbe1 at -20 C and 110 C (schematic) | at most 100 | 100.1 | ns | ss_low_hot temp=110 | 96.1 | 100.1 | missed on the schematic |
