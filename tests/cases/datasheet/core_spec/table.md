| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak rail during a 100 ns TLP pulse of 1.33 A on the extracted driver and clamp | at most 4 | 2.5 | V | ss_cold itlp=1.33 | 2.39 | 2.5 | met |
