| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settling error | at most 0.5 | 0.375 | mV | ss_cold | 0.125 | 0.375 | met |
| settling error | at most 0.25 | 0.375 | mV | ss_cold | 0.125 | 0.375 | missed (stretch) |
