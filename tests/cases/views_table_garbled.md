| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| plate against its reference at the firing edge | at most 0.1 | 0.0018 | LSB | ss_cold | met on the schematic |
