| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak clamp gate | at most 0.3 | 0.0059159 | V | cold temp=-20.0 | 0.0059159 | 0.0059159 | met on the schematic |
| Bank leakage, typical | at most 200 | 250.5 | nA | cold temp=-20.0 | 250.5 | 250.5 | missed |
| Bank leakage, stretch | at most 2000 | 250.5 | nA | cold temp=-20.0 | 250.5 | 250.5 | met on the schematic (stretch) |
