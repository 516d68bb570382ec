| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential loop phase margin in reset, at unity feedback through the reset switches | at least 50 | 91.217 | deg | sf_162_m40 | 91.217 | 91.217 | met on the schematic |
| Differential loop phase margin, settled | at least 50 | 101.69 | deg | sf_162_m40 | 101.69 | 101.69 | met on the schematic |
| Common-mode feedback loop phase margin, worst of reset and settled, normal and test mode | at least 50 | 69.223 | deg | sf_162_m40 | 69.223 | 69.223 | met on the schematic |
| Differential loop phase margin in test mode with the tester load, worst of reset and settled | at least 45 | 68.025 | deg | sf_162_m40 | 68.025 | 68.025 | met on the schematic |
