| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| plate against its reference at the firing edge | at most 0.1 | 0.0018 | LSB | ss_cold | 0.00062 | 0.0018 | met on the schematic |
| supply power while settling | at most 0.9 | 0.4787 | mW | tt | 0.4787 | 0.4787 | met on the schematic |
| largest DNL at the major carries | at most 1 | 0.332 | LSB | ff_hot sample 1 | 0.1 | 0.332 | met on the schematic |
| gain of the array | at least 0.97 | 0.993 |  | ff_hot sample 1 | 0.993 | 0.9962 | met on the schematic (stretch) |
