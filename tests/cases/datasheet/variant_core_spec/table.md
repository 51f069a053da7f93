| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak rail during a 100 ns TLP pulse of 1.33 A on the variant's three cells extracted alone | at most 6 | 4.05 | V | ss_cold itlp=1.33 | 3.94 | 4.05 | met |
