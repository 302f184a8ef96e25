| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| spur | at most -35 | -40 | dBc | ss_hot | -70 | -40 | met on the schematic |
