| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred residual of a 300 mV step, 15 us after CW-on, on fixed mismatch samples | at most 1 |  | mV |  |  |  | not measured |
