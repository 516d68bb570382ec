| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred residual of a 300 mV step, 15 us after CW-on, on fixed mismatch samples | at most 1 | 0.43877 | mV | ff_198_85_rc_high sample 1 | 0.067052 | 0.43877 | met on the schematic |
