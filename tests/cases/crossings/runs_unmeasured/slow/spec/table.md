| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain | at least 80 |  | dB |  |  |  | not measured |
| DC gain, stretch | at least 95 |  | dB |  |  |  | not measured (stretch) |
| Start-up time | at most 10 | 0.99 | us | slow ramp_us=1 | 0 | 0.99 | met on the schematic |
