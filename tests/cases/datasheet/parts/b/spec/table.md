| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| push | at most 0.25 | 0.3 | %/% | tt | 0.05 | 0.3 | missed on the schematic |
| fmax | at least 4.5 | 4 | GHz | tt | 4 | 6 | missed on the schematic |
| spur | at most -35 | -30 | dBc | ss_hot | -80 | -30 | missed on the schematic |
