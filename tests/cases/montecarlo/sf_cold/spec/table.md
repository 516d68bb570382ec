| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred residual of a 300 mV step, 15 us after CW-on, on fixed mismatch samples | at most 1 | 0.6 | mV | sf_cold sample 20002 | 0.0752699 | 0.6 | met on the schematic |
| Output offset after reset, before any trim, \|mean\| + 3 sigma | at least -10, at most 10 |  | mV |  |  |  | not measured |
| headroom | at least 50 | 85.2 | mV | tt | 85.2 | 85.2 | met on the schematic |
