| Row | Limit | Value | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred residual | at most 1 | 0.47299 | mV | ss_cold sample 1 | 0.069734 | 0.47299 | met on the schematic |
| hf_corner | at least 1.5 | 1.9422 | MHz | ss_cold | 1.9422 | 2.5761 | met on the schematic |
| Output offset | at least -10, at most 10 | 4.0197 | mV | tt, 3sigma of 3 samples | -2.9398 | 4.0197 | met on the schematic |
| Common mode from the dead state \| 20 us after power-up | at most 20 |  | mV |  |  |  | not measured |
