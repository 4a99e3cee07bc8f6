| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worse of the fourth and sixth harmonics below the fifth at the tank | at least 20 | 43.43 | dB | tt | 43.43 | 43.43 | met |
