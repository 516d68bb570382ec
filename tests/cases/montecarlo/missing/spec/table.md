| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred residual of a 300 mV step, 15 us after CW-on, on fixed mismatch samples | at most 1 | 0.15838 | mV | tt sample 20001 | 0.070259 | 0.15838 | met on the schematic |
| Output offset after reset, before any trim, \|mean\| + 3 sigma | at least -10, at most 10 | 4.0197 | mV | tt, 3sigma of 3 samples | -2.9398 | 4.0197 | met on the schematic |
