| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain | at least 80 | 83.1 | dB | slow | 83.1 |
