| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Temperature transfer at typical | at least -1, at most 1 | 0.39 | % | tt temp=-40.0 | 0.01 | 0.39 | met on the schematic |
