| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain | at least 80 | 61.8 | dB | slow_vdd_high | 61.8 | 61.8 | missed on the schematic |
| DC gain, stretch | at least 95 | 61.8 | dB | slow_vdd_high | 61.8 | 61.8 | missed on the schematic (stretch) |
| gm deviation, typical corner | at most 15 | 9.6 | % | slow_vdd_high | 9.6 | 9.6 | met on the schematic |
| Start-up time | at most 10 | 1.03 | us | slow_vdd_high ramp_us=1 | 0 | 1.03 | met on the schematic |
