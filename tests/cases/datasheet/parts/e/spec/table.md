| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| spur | at most -35 | -60 | dBc | ff_cold | -60 | -60 | met on the schematic |
