| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest difference between the trims found after power-up and the wait, and those found again with the bias settled | at most 0 | 0 | units | ss_cold | 0 | 0 | met on the schematic |
| codes of the ramp after the power-up calibration that never appear or first appear out of order | at most 0 | 0 | codes | ss_cold | 0 | 0 | met on the schematic |
