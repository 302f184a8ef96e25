| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| push | at most 0.25 | 0.4 | %/% | ss_hot | 0.1 | 0.4 | missed on the schematic |
| fmax | at least 4.5 | 4.2 | GHz | ss_hot | 4.2 | 4.8 | missed on the schematic |
