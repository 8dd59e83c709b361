| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| held error | at most 5 | 3.25 | mV | ss_cold | 0.78 | 3.25 | met on the schematic |
| sfdr | at least 66 | 62.1 | dBc | ss_hot | 62.1 | 94.4 | missed on the schematic |
