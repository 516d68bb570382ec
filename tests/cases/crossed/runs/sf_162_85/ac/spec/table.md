| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settled low-frequency -3 dB corner | at most 5 | 5.3125 | kHz | sf_162_85 | 5.3125 | 5.3125 | missed on the schematic |
| Upper -3 dB corner | at least 1.5 | 2.1034 | MHz | sf_162_85 | 2.1034 | 2.1034 | met on the schematic |
