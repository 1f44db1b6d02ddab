| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak clamp gate | at most 0.3 | 0.010114 | V | hot temp=85.0 | 0.010114 | 0.010114 | met on the schematic |
| Bank leakage, typical | at most 200 | 129.98 | nA | hot temp=85.0 | 129.98 | 129.98 | met on the schematic |
| Bank leakage, stretch | at most 2000 | 129.98 | nA | hot temp=85.0 | 129.98 | 129.98 | met on the schematic (stretch) |
