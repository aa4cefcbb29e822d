| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| static phase error at 3.2 GHz (schematic) | at most 3 | 2.25 | ps | ss_0p665v_125c | 1.55 | 2.25 | met on the schematic |
| highest reference of the bands (schematic) | at least 3.2 | 5.97 | GHz | ss_0p665v_125c | 5.97 | 9.83 | met on the schematic |
| peak-to-peak jitter with ripple (schematic) | at most 3 | 4.5 | ps | tt_0p70v_25c | 4.5 | 4.5 | missed on the schematic (stretch) |
| duty cycle \| both edges (schematic) | at least 47, at most 53 | 52 | % | ff_0p735v_m40c | 49 | 52 | met on the schematic |
