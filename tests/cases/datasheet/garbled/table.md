| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak rail during a 100 ns TLP pulse of 1.33 A, every corner | at most 4 | 3.1 | V | ss_cold itlp=1.33 | 1.55 | 3.1 | met |
| Phase margin of the on-state loop at 1.33 A, every corner | at least 45 | 50.5 | deg | ss_cold | 50.5 | 101 | met |
| Model's peak rail at 1.33 A TLP against the extracted figure | at most 10 |  | % |  |  |  | not measured |
| Supply current at 105 C on the fast corner (stretch) | at most 5 | 5.5 | uA | ff_hot | 5.5 | 5.5 | not met (stretch) |
| Peak rail during a 100 ns TLP pulse of 1.33 A with 20 pF and 10 nF of decoupling (the worst counts) | at most 4 | 3 | V | ss_cold cdec_pf=20 itlp=1.33 | 1.8 | 3 | met |
| Phase margin of the on-state loop with 20 pF and 10 nF of decoupling (the worst counts) | at least 45 | 64 | deg | ff_hot_rhigh cdec_pf=20 | 64 | 96 | met |
| Detector time constant at code 4, nildar_rc_detector alone (printed) | no limit | 300 | ns | tt | 240 | 400 | measured (stretch) |
| Trim procedure's fitted tau(4) against tau(4) on TRIG | at most 2 | 1.2 | % | ss_cold sample 1 | 0.1 | 1.2 | met |
