| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain | at least 80 | 83.1 | dB | slow | 83.1 | 83.1 | met on the schematic |
| DC gain, stretch | at least 95 | 83.1 | dB | slow | 83.1 | 83.1 | missed on the schematic (stretch) |
| gm deviation, typical corner | at most 15 | 8.7 | % | slow | 8.7 | 8.7 | met on the schematic |
| Start-up time | at most 10 | 0.99 | us | slow ramp_us=1 | 0 | 0.99 | met on the schematic |
