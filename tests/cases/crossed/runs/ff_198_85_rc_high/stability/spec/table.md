| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop phase margin in reset, at unity feedback through the reset switches | at least 50 |  | deg |  |  |  | not measured |
| Differential loop phase margin, settled | at least 50 |  | deg |  |  |  | not measured |
| Common-mode feedback loop phase margin, worst of reset and settled, normal and test mode | at least 50 |  | deg |  |  |  | not measured |
| Differential loop phase margin in test mode with the tester load, worst of reset and settled | at least 45 |  | deg |  |  |  | not measured |
