| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| plate against its reference at the firing edge | at most 0.1 | 0.0018 | LSB | ss_cold | 0.00062 | 0.0018 | met |
| supply power while settling | at most 0.9 | 0.4787 | mW | tt | 0.4787 | 0.4787 | met |
| largest DNL at the major carries | at most 1 | 0.332 | LSB | ff_hot sample 1 | 0.1 | 0.332 | met |
| gain of the array | at least 0.97 | 0.993 |  | ff_hot sample 1 | 0.993 | 0.9962 | met (stretch) |
