| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak rail during a 100 ns TLP pulse of 1.33 A | at most 6 | 4.4 | V | ss_cold itlp=1.33 | 3.9 | 4.4 | met |
| Standby supply current at 3.3 V, 27 C, typical | at most 1 | 0.0087 | uA | tt | 0.0087 | 0.0087 | met |
