| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| held error | at most 5 | 3.25 | mV | ss_cold |
