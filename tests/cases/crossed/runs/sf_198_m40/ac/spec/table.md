| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settled low-frequency -3 dB corner | at most 5 | 3.9012 | kHz | sf_198_m40 | 3.9012 | 3.9012 | met on the schematic |
| Upper -3 dB corner | at least 1.5 | 2.9921 | MHz | sf_198_m40 | 2.9921 | 2.9921 | met on the schematic |
