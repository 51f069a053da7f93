# Nildar

Nildar is a trimmed, latch-up-free ESD power clamp for the 1.8 V rail of a power-gated SerDes
domain, in SKY130, delivered as IP. It sits between the domain's VDD and VSS and carries the
current of an ESD event on that rail while the rail stays at or below 4.0 V, and it stays off
through a legal 2 us power-up. A second macro of the same topology, `nildar_3v3`, guards the
domain's 3.3 V I/O rail at or below 6.0 V on the kit's g5v0d10v5 devices. Both macros are drawn
whole: each ships as its top cell (`nildar`, `nildar_3v3`) with its GDS and LEF abstract (made by
`make layout`) and its netlists, and every cell carries its macro's name, so both read into one
chip GDS without a clash. The integrator's reference is the datasheet, doc/datasheet.md.

![nildar, drawn: detector (left), driver, clamp (right)](doc/macro.png)

![nildar_3v3, drawn: detector (left), driver with C_h, clamp (right)](doc/macro_3v3.png)

## Block diagram

```
 VDD ──┬──────────────────────────┬───────────────────────┬────────
       │                          │ drain                 │ drain
     C_rc 3.6 pF                 M_f follower            M_c clamp
     (MIM, met3 plate on VDD)     │ nfet 80/0.15 um       │ 300 fingers
       │                          │                       │ of 20/0.18 um
 TRIG ─┼──────────────── gate of M_f   source ── GATE ────┤ gate
       │◄── M_d, lvt diode 2 x 10/0.15 um ───────┤        │
       │                                         │        │
     R_fix = 10 Ru                             R_pd       │ source
       │                                       140 kohm   │
     4 Ru ── shorted by S2 when TRIM2 = VDD      │        │
     2 Ru ── shorted by S1 when TRIM1 = VDD      │        │
     1 Ru ── shorted by S0 when TRIM0 = VDD      │        │
       │                                         │        │
 VSS ──┴─────────────────────────────────────────┴────────┴────────
```

| cell | view | contents | size (um) |
|---|---|---|---|
| `nildar` | top cell, drawn; netlist `netlist/nildar.spice`; blackbox `verilog/nildar.v` | the four cells, the VDD and VSS bars, TRIG and GATE | 711.4 x 46.0 (348.8 x 46.0 before the reverse diode) |
| `nildar_rc_detector` | xschem schematic, drawn | C_rc (two 30 x 30 um MIM units), the 17-unit R_rc chain with a dummy at each end, S2 to S0 | 100.2 x 34.3 |
| `nildar_driver` | xschem schematic, drawn | M_f, M_d and R_pd | 79.6 x 22.3 |
| `nildar_clamp` | xschem schematic, drawn | M_c, 300 fingers in one row, with its bars | 161.0 x 34.0 |
| `nildar_rdiode` | xschem schematic, drawn | D_r, 200 n+ stripes of 31 x 0.6 um of diode_pw2nd_05v5 between p+ stripes at 0.3 um, with its bars | 362.6 x 45.0 |
| `nildar_3v3` | top cell, drawn; netlist `netlist/nildar_3v3.spice`; blackbox `verilog/nildar_3v3.v` | the variant's four cells, the VDD and VSS bars, TRIG and GATE | 686.6 x 67.5 (458.8 x 67.5 before the reverse diode) |
| `nildar_3v3_rc_detector` | xschem schematic, drawn | C_rc (two pfet_g5v0d10v5 gates of 195.2/6 um in accumulation, one n-well on TRIG), the 17-unit chain of 3.14 kohm units with a dummy at each end, S2 to S0 of 56/0.5 um | 144.0 x 33.6 |
| `nildar_3v3_driver` | xschem schematic, drawn | M_f 400/0.5 um, M_d 2 x 10/0.5 um (enhancement), R_pd 39.5 um (40 kohm), C_h 6.7 pF on GATE in its own n-well | 81.3 x 54.7 |
| `nildar_3v3_clamp` | xschem schematic, drawn | M_c, 240 fingers of nfet_g5v0d10v5 50/0.5 um (12000 um) in one row of eight devices, with its bars | 231.0 x 64.0 |
| `nildar_3v3_rdiode` | xschem schematic, drawn | D_r, 124 n+ stripes of 50 x 0.6 um of diode_pw2nd_05v5 (thin oxide, rated 5.5 V) between p+ stripes at 0.3 um | 225.8 x 64.0 |

## Results

Every row of the specification and of the project's own configurations, at each corner, from
`.ci/run` on a clean clone of commit 3b55c9d with an empty HOME. The whole CI took 20 min 43 s on
8 cores. `signoff run` ended SIGNOFF PASS on all six configurations: signoff/nildar.toml (21 of 21
rows, 3 of 3 faults), signoff/nildar_3v3.toml (17 of 17 rows, 1 of 1 fault),
signoff/nildar_core.toml, signoff/nildar_macro.toml, signoff/nildar_3v3_core.toml and
signoff/nildar_3v3_macro.toml (each with its planted layout fault caught), and `make test` gave 210
passed and 1 xfailed (the listed miss). Every transistor figure of both macros below simulates all
four cells extracted (Magic, capacitance only): the detector, the driver, the clamp and the reverse
diode. Each of the 17 chain units is its own device, and the clamp's fingers, which all sit on the
same three nets, are merged into one instance for each set of equal sizes (nildar.merge,
`make merged`), which is exact in a capacitance-only extraction. Each diode stripe carries the
kit's series resistance in the unit of its extracted area (Reverse stress). Rows whose name starts
with model are the Python model's. A range is the least and greatest of a row's variants or
mismatch samples. The rows hbm_residue_4us and hbm_gate_over_trig are printed and gate nothing.

| row | limit | unit | tt | ss_cold | ff_hot | ff_hot_rhigh | ss_cold_rlow | status |
|---|---|---|---|---|---|---|---|---|
| function_tt (TLP 1.33 A, peak rail) | <= 4.0 | V | 2.461 | - | - | - | - | met |
| tlp_peak (TLP 1.33 A) | <= 4.0 | V | 2.461 | 2.539 | 2.382 | 2.252 | 2.689 | met |
| hbm_rail (2 kV HBM, 1 us, after trim) | <= 4.0 | V | 2.651 | 2.707 | 2.589 | 2.585 | 2.842 | met |
| hbm_rail_4us (the discharge drained) | <= 4.0 | V | 2.651 | 2.707 | 2.589 | 2.585 | 3.274 | met |
| hbm_residue_4us (printed, the rail 4 us after the discharge's start) | printed | V | 1.991 | 2.235 | 1.658 | 1.23 | 3.271 | printed |
| hbm_gate_over_trig (printed, GATE above TRIG in the tail) | printed | V | 0.4853 | 0.5861 | 0.3621 | 0.3824 | 0.4086 | printed |
| ramp_false_trigger (0 to 1.98 V in 2 us, after trim) | <= 2.0 | mA | 0.02802 | 0.02928 | 0.0269 | 0.03895 | 0.02912 | met |
| spike_recovery (1.98 V, 130 V spike) | <= 3.0 | us | 0.9175 | 0.5718 | 1.628 | 2.08 | 0.5142 | met |
| standby (1.8 V, 27 C) | <= 1.0 | uA | 0.002812 | - | - | - | - | met |
| loop_stability (1.33 A, 100 pF) | >= 45 | deg | 98.82 | 102 | 97.42 | 96.92 | 102.6 | met |
| tau_trim (8 mismatch samples) | <= 15 | % | 1.403-1.935 | 0.3361-0.8115 | 0.9402-6.005 | - | - | met |
| tau_pretrim (stretch, code 4) | printed | % | 6.37 | 29.08 | 14.05 | 42.67 | 22.29 | printed |
| model_agreement (model's rail at 1.33 A against extracted) | <= 10 | % | 5.87 | 6.851 | 6.569 | 6.12 | 7.538 | met |
| tlp_2a (stretch, 2.0 A) | <= 4.0 | V | 2.758 | 2.791 | 2.718 | 2.57 | 2.943 | met |
| leak_hot (stretch, ff, 105 C) | <= 5.0 | uA | - | - | 0.2679 | - | - | met |
| trim_fit (fit against tau(4) on TRIG, 8 samples) | <= 2.0 | % | 0.07658-1.117 | 0.03062-0.8451 | 0.02665-1.624 | - | - | met |
| trim_same_draw (second pass against first, 8 samples) | <= 0.01 | % | 0 | 0 | 0 | - | - | met |
| tester_step (printed) | >= 0 | uA | 21.3 | 21.4 | 21.71 | 21.92 | 21.2 | met |
| rc_tau_code4 (printed, detector alone, corner's temperature) | printed | ns | 311.7 | 379 | 251.4 | 419.6 | 227.1 | printed |
| hbm_rail_decoupling (20 pF, 10 nF) | <= 4.0 | V | 2.114-2.673 | 2.199-2.737 | 2.025-2.61 | 1.994-2.599 | 2.291-2.863 | met |
| tlp_peak_decoupling (20 pF, 10 nF) | <= 4.0 | V | 2.346-2.465 | 2.439-2.543 | 2.265-2.385 | 2.154-2.255 | 2.574-2.693 | met |
| loop_stability_decoupling (20 pF, 1 nF, 10 nF) | >= 45 | deg | 68.81-98.81 | 77.07-102 | 64.38-97.42 | 63.76-96.92 | 77.95-102.5 | met |
| ramp_false_trigger_decoupling (20 pF, 10 nF) | <= 2.0 | mA | 0.01812-0.02985 | 0.01971-0.03117 | 0.02517-0.02864 | 0.03857-0.03895 | 0.01801-0.03097 | met |
| spike_recovery_decoupling (20 pF) | <= 3.0 | us | 0.9035 | 0.5297 | 1.614 | 2.06 | 0.4741 | met |
| spike_recovery_10nf (10 nF, 350 V spike) | <= 3.0 | us | 1.046 | 0.5415 | 1.867 | 2.168 | 0.668 | met |
| standby_decoupling (20 pF, 10 nF) | <= 1.0 | uA | 0.002812 | - | - | - | - | met |
| model_trim (model: worst trimmed die over res x cap, -40 to 105 C) | <= 15 | % | 11.14 | 11.18 | 11.17 | 11.17 | 11.18 | met |
| model_trim_3sigma (model: mean + 3 sigma of 20000 dies, printed) | <= 15 | % | 10.06 | 10.02 | 10.18 | 10.18 | 10.02 | met |
| reverse_rail (VSS above VDD, 1.33 A, code 4) | <= 1.5 | V | 0.9782 | 1.053 | 0.8722 | 0.8721 | 1.053 | met |
| core_tlp_peak (nildar_core: three cells extracted alone, code 4) | <= 4.0 | V | 2.445 | 2.493 | 2.382 | - | - | met |
| core_rc_tau_code4 (nildar_core: detector alone, code 4, 27 C) | 220 to 403 | ns | 311.7 | 389.4 | 240.8 | - | - | met |
| macro_tlp_peak (nildar_macro: top cell extracted whole, code 4) | <= 4.0 | V | 2.445 | 2.493 | 2.382 | - | - | met |

| corner | process | supply | temperature | res and cap | code picked at nominal |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal | 5 |
| ss_cold | ss | 1.62 V | -40 C | high | 7 |
| ff_hot | ff | 1.98 V | 105 C | low | 1 |
| ff_hot_rhigh (the project's) | ff | 1.98 V | 105 C | high | 7 |
| ss_cold_rlow (the project's) | ss | 1.62 V | -40 C | low | 1 |

Each die (a corner and a mismatch sample) is trimmed as in production by nildar.trimrun. The tester
record is taken at code 4 and 27 C, the procedure nildar.trim picks the code, and the bench then
runs at the picked code at the corner's temperature. hbm and ramp run at the picked code, tlp and
spike at the picked code and at code 4, and the worse is printed. Rows with vdd = 1.98 run at
1.98 V at every corner. Each macro has three configurations: signoff/nildar.toml (kind models,
every locked row, the cells extracted in every bench), signoff/nildar_core.toml (kind analog, each
drawn cell alone: DRC, LVS, extraction and two rows) and signoff/nildar_macro.toml (kind analog,
the top cell with its LEF: DRC, LVS, the LEF check, extraction and one row), and the variant's
signoff/nildar_3v3.toml, nildar_3v3_core.toml and nildar_3v3_macro.toml in the same form. The datasheet's tables and
plots come from the same run (`make datasheet` in that clone).

The extraction holds about 164 fF from TRIG to VDD over the MIM units' top plates, which the kit's
MIM model already counts, so every extracted tau reads about 4.6 % high and the code picked at tt
is 5, not 4. The trim absorbs it (pending row detector_mim_coupling, notes/detector-layout.md).

### nildar_3v3 beside nildar

The variant's rows are the project's own (signoff/nildar_3v3.toml, the 6.0 V rail limit and the
1.8 V macro's others), and they run on its four drawn and extracted cells. Each figure is the
worst over the five corners of each configuration, from the same CI run of 3b55c9d. The margin is
the distance to the limit and its share of the limit.

| row | unit | nildar limit | nildar worst (corner) | margin | nildar_3v3 limit | nildar_3v3 worst (corner) | margin |
|---|---|---|---|---|---|---|---|
| tlp_peak | V | <= 4 | 2.689 (ss_cold_rlow) | 1.31 (33 %) | <= 6 | 4.313 (ss_cold_rlow) | 1.69 (28 %) |
| hbm_rail | V | <= 4 | 2.842 (ss_cold_rlow) | 1.16 (29 %) | <= 6 | 4.886 (ss_cold_rlow) | 1.11 (19 %) |
| ramp_false_trigger | mA | <= 2 | 0.03895 (ff_hot_rhigh) | 1.96 (98 %) | <= 2 | 0.2501 (ff_hot_rhigh) | 1.75 (87 %) |
| spike_recovery | us | <= 3 | 2.08 (ff_hot_rhigh) | 0.92 (31 %) | <= 3 | 2.829 (ff_hot_rhigh) | 0.171 (6 %) |
| standby | uA | <= 1 | 0.002812 (tt) | 0.997 (100 %) | <= 1 | 0.009188 (tt) | 0.991 (99 %) |
| loop_stability | deg | >= 45 | 96.92 (ff_hot_rhigh) | 51.9 (115 %) | >= 45 | 107.4 (ss_cold) | 62.4 (139 %) |
| tau_trim | % | <= 15 | 6.005 (ff_hot) | 9 (60 %) | <= 15 | 3.674 (ss_cold) | 11.3 (76 %) |
| tau_pretrim | % | printed | 6.37 to 42.67 | - | printed | 4.612 to 26.78 | - |
| model_agreement | % | <= 10 | 7.538 (ss_cold_rlow) | 2.46 (25 %) | <= 10 | 5.657 (ss_cold) | 4.34 (43 %) |
| tlp_2a | V | <= 4 | 2.943 (ss_cold_rlow) | 1.06 (26 %) | <= 6 | 4.789 (ss_cold_rlow) | 1.21 (20 %) |
| leak_hot | uA | <= 5 | 0.2679 (ff_hot) | 4.73 (95 %) | <= 5 | 1.577 (ff_hot) | 3.42 (68 %) |
| tester_step | uA | >= 0 | 21.2 (ss_cold_rlow) | - | - | - | - |
| hbm_rail_4us | V | <= 4 | 3.274 (ss_cold_rlow) | 0.726 (18 %) | <= 6 | 5.413 (ss_cold_rlow) | 0.587 (10 %) |
| trim_fit | % | <= 2 | 1.624 (ff_hot) | 0.376 (19 %) | <= 2 | 1.532 (ff_hot) | 0.468 (23 %) |
| rc_tau_code4 | ns | printed | 227.1 to 419.6 | - | printed | 244.9 to 357.2 | - |
| hbm_rail_decoupling | V | <= 4 | 2.863 (ss_cold_rlow) | 1.14 (28 %) | <= 6 | 5.403 (ss_cold_rlow) | 0.597 (10 %) |
| tlp_peak_decoupling | V | <= 4 | 2.693 (ss_cold_rlow) | 1.31 (33 %) | <= 6 | 4.32 (ss_cold_rlow) | 1.68 (28 %) |
| loop_stability_decoupling | deg | >= 45 | 63.76 (ff_hot_rhigh) | 18.8 (42 %) | >= 45 | 85.77 (ss_cold) | 40.8 (91 %) |
| ramp_false_trigger_decoupling | mA | <= 2 | 0.03895 (ff_hot_rhigh) | 1.96 (98 %) | <= 2 | 0.2501 (ff_hot_rhigh) | 1.75 (87 %) |
| spike_recovery_decoupling | us | <= 3 | 2.06 (ff_hot_rhigh) | 0.94 (31 %) | - | pending (spike_decoupling_3v3) | - |
| spike_recovery_10nf | us | <= 3 | 2.168 (ff_hot_rhigh) | 0.832 (28 %) | - | pending (spike_decoupling_3v3) | - |
| standby_decoupling | uA | <= 1 | 0.002812 (tt) | 0.997 (100 %) | <= 1 | 0.009188 (tt) | 0.991 (99 %) |
| model_trim | % | <= 15 | 11.18 (ss_cold_rlow) | 3.82 (25 %) | <= 15 | 10.16 (ss_cold_rlow) | 4.84 (32 %) |
| model_trim_3sigma | % | <= 15 | 10.18 (ff_hot_rhigh) | 4.82 (32 %) | <= 15 | 9.651 (ff_hot_rhigh) | 5.35 (36 %) |
| reverse_rail | V | <= 1.5 | 1.053 (ss_cold_rlow) | 0.447 (30 %) | <= 1.5 | 0.9978 (ss_cold_rlow) | 0.502 (33 %) |
| md_peak_spike (M_d's peak current, 3.63 V spike) | uA | - | not a row | - | printed | 503.3 to 532.7 | - |
| md_peak_ramp (M_d's peak current, 3.63 V ramp) | uA | - | not a row | - | printed | 0.0005317 to 0.00148 | - |
| hbm_residue_4us | V | printed | 1.23 to 3.271 | - | printed | 0.7548 to 5.402 | - |
| hbm_gate_over_trig | V | printed | 0.3621 to 0.5861 | - | printed | 0.5371 to 0.9083 | - |

The variant's thinnest margins are the powered recovery (0.17 us at ff_hot_rhigh) and the HBM rail
over 4 us (0.59 V at ss_cold_rlow). Both hang on R_pd, which sets tau_g between them. Drawing put
255 fF of wiring on GATE in the driver alone, and with R_pd first drawn at 43 um the extracted
recovery read 3.06 us and missed. Swept on the extracted cells (notes/driver-3v3.md), the HBM row
reaches 6.0 V at about 36.8 um and the recovery 3 us at about 42.1 um, so R_pd is drawn at
39.5 um, 7 % from either end of its window. The corners already hold R_pd's sheet and temperature
spread, so the window is what remains for its mismatch and the layout's contacts. The ramp's
false trigger rose from 0.184 mA on the schematics to 0.237 mA at ff_hot_rhigh, and to 0.250 mA
with the reverse diode's junction on the rail, inside the 2 mA limit but over the 0.2 mA that the
plan budgets (notes/ramp-gate-coupling-3v3.md). M_d's peak
current in the spike, 489 to 523 uA, flows from GATE to TRIG just after the spike's falling edge,
when the clamp is already nearly off: it is M_d taking GATE down after TRIG (notes/driver-3v3.md,
design review H3).

nildar_3v3 at each corner (its four cells extracted, from the same run):

| row | limit | unit | tt | ss_cold | ff_hot | ff_hot_rhigh | ss_cold_rlow | status |
|---|---|---|---|---|---|---|---|---|
| tlp_peak (TLP 1.33 A) | <= 6.0 | V | 3.976 | 4.105 | 3.887 | 3.72 | 4.313 | met |
| hbm_rail (2 kV HBM, 1 us, after trim) | <= 6.0 | V | 4.495 | 4.502 | 4.521 | 4.489 | 4.886 | met |
| hbm_rail_4us (the discharge drained) | <= 6.0 | V | 4.495 | 4.502 | 4.521 | 4.489 | 5.413 | met |
| hbm_residue_4us (printed, the rail 4 us after the discharge's start) | printed | V | 2.562 | 3.427 | 1.65 | 0.7548 | 5.402 | printed |
| hbm_gate_over_trig (printed, GATE above TRIG in the tail) | printed | V | 0.8065 | 0.9083 | 0.6891 | 0.7117 | 0.5371 | printed |
| ramp_false_trigger (0 to 3.63 V in 2 us, after trim) | <= 2.0 | mA | 0.06475 | 0.06597 | 0.1262 | 0.2501 | 0.06683 | met |
| spike_recovery (3.63 V, 130 V spike, 100 pF) | <= 3.0 | us | 1.223 | 1.147 | 2.148 | 2.829 | 1.05 | met |
| standby (3.3 V, 27 C) | <= 1.0 | uA | 0.009188 | - | - | - | - | met |
| md_peak_spike (printed) | - | uA | - | - | 503.3 | 532.7 | - | printed |
| md_peak_ramp (printed) | - | uA | - | - | 0.0005317 | 0.00148 | - | printed |
| loop_stability (1.33 A, 100 pF) | >= 45 | deg | 109.2 | 107.4 | 111.7 | 111.2 | 107.6 | met |
| tau_trim (8 mismatch samples) | <= 15 | % | 2.088-3.501 | 2.198-3.674 | 2.203-3.39 | - | - | met |
| trim_fit (fit against tau(4) on TRIG, 8 samples) | <= 2.0 | % | 0.06968-1.32 | 0.1462-1.124 | 0.05796-1.532 | - | - | met |
| tau_pretrim (stretch, code 4) | printed | % | 5.122 | 14.48 | 4.612 | 26.78 | 13.85 | printed |
| rc_tau_code4 (printed, detector alone) | printed | ns | 297.7 | 325.3 | 268.9 | 357.2 | 244.9 | printed |
| hbm_rail_decoupling (20 pF, 10 nF) | <= 6.0 | V | 3.231-4.395 | 3.357-4.518 | 3.145-4.276 | 3.097-4.301 | 4.001-5.403 | met |
| tlp_peak_decoupling (20 pF, 10 nF) | <= 6.0 | V | 3.792-3.983 | 3.933-4.113 | 3.706-3.893 | 3.611-3.727 | 4.083-4.32 | met |
| loop_stability_decoupling (20 pF, 1 nF, 10 nF) | >= 45 | deg | 90.14-109.3 | 85.77-107.4 | 95.13-111.8 | 94.55-111.3 | 85.88-107.5 | met |
| ramp_false_trigger_decoupling (20 pF, 10 nF) | <= 2.0 | mA | 0.04399-0.06824 | 0.04567-0.06941 | 0.1255-0.1262 | 0.247-0.2501 | 0.04429-0.07009 | met |
| standby_decoupling (20 pF, 10 nF) | <= 1.0 | uA | 0.009188 | - | - | - | - | met |
| model_trim (model) | <= 15 | % | 10.15 | 10.16 | 10.15 | 10.15 | 10.16 | met |
| model_trim_3sigma (model, printed) | <= 15 | % | 9.314 | 9.504 | 9.626 | 9.651 | 9.505 | met |
| tlp_2a (stretch, 2.0 A) | <= 6.0 | V | 4.52 | 4.582 | 4.516 | 4.331 | 4.789 | met |
| model_agreement (model's rail at 1.33 A against extracted) | <= 10 | % | 3.258 | 5.657 | 0.6204 | 1.925 | 3.659 | met |
| reverse_rail (VSS above VDD, 1.33 A, code 4) | <= 1.5 | V | 0.9106 | 0.9972 | 0.7923 | 0.7922 | 0.9978 | met |
| leak_hot (stretch, 3.63 V, 105 C) | <= 5.0 | uA | - | - | 1.577 | - | - | met |
| core_tlp_peak (nildar_3v3_core: three cells extracted alone, code 4) | <= 6 | V | 3.942 | 4.046 | 3.887 | - | - | met |
| core_rc_tau_code4 (nildar_3v3_core: detector alone, code 4, 27 C) | 220 to 403 | ns | 297.7 | 333.1 | 258.8 | - | - | met |
| macro_tlp_peak (nildar_3v3_macro: top cell extracted whole, code 4) | <= 6 | V | 3.943 | 4.046 | 3.888 | - | - | met |

| corner | process | supply | temperature | res and cap | code picked at nominal |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | nominal | 5 |
| ss_cold | ss | 3.0 V | -40 C | high | 6 |
| ff_hot | ff | 3.6 V | 105 C | low | 3 |
| ff_hot_rhigh (the project's) | ff | 3.6 V | 105 C | high | 6 |
| ss_cold_rlow (the project's) | ss | 3.0 V | -40 C | low | 2 |

The variant's capacitors are MOS gates, so the kit's cap corner moves only the fixture's
decoupling. Its powered rows run at 3.63 V at every corner. Its model once read the rail at 1.33 A
6 to 11 % below the transistors', because TRIG holds only about 0.90 of the rail's step on the
variant (C_rc's n-well and the thick-oxide follower's gate put a tenth of TRIG's capacitance off
VDD). The model now divides by that coupling, measured by a block run, and its agreement row is
met at every corner. The same term moved the 1.8 V macro's agreement from 3.5 to 4.9 % to 5.9 to
7.5 %, within its 10 % (notes/model.md, design review J1).

## Design

An RC edge detector drives the gate of a wide nfet_01v8 clamp through a source follower. A fast
edge on the rail lifts the detector's output (TRIG) and the follower copies it onto the clamp's
gate (GATE). A legal power-up lifts TRIG by a few tenths of a volt only, so the clamp stays off.

The follower has no pfet, no inverting stage and no positive feedback, so no state can hold the
clamp on. This is the "Darlington" drive of *Design of a Latchup-Free ESD Power Clamp for Smart
Power ICs*, section III. R_pd holds the clamp's gate through the tail of an HBM discharge, with
tau_g = R_pd x C_G(0.5 V) of about 1 us. M_d, a diode from GATE back to TRIG, conducts only while
GATE stands above TRIG by its threshold. After a powered spike TRIG has fallen, so M_d takes GATE
down with it and the clamp lets go within 3 us. In the HBM tail the rising rail holds TRIG up and
M_d stays off (notes/spike-level.md).

A discharge of the other polarity (VSS above VDD) is carried by a reverse diode beside the clamp,
the kit's diode_pw2nd_05v5 drawn as 6200 um of n+ stripe on VDD between p+ stripes on VSS
(nildar_rdiode, nildar_3v3_rdiode). The kit's junctions carry no p-well resistance, so without it
the clamp's drain junctions would take the pulse behind a well path that no simulation sees
(notes/reverse-path.md, notes/reverse-diode.md).

The detector's time constant tau = R_rc x C_rc is trimmed per die by a 3-bit strap code on TRIM2
to TRIM0, with R_rc = (17 - code) x Ru and Ru = 6.2 kohm of res_high_po 0.69 x 12.15 um. The
wafer tester steps the supply by 300 mV at code 4 and 27 C, and the procedure (nildar/trim.py)
fits the pin current and picks the code whose tau is nearest 297.4 ns, the temperature centre
(notes/trim-centre.md). It refuses a trace that it cannot fit within its 2 % budget. The decoupling
on the rail during the step must be at most 300 pF (notes/trim-procedure.md).

### The 3.3 V variant

nildar_3v3 is the same circuit on g5v0d10v5 devices, with the 1.8 V macro's pins, trim and
procedure (the tester's step is 3.0 to 3.3 V). No kit document on this machine rates the MIM for a
3.3 V rail and its ESD transient, so C_rc is two pfet_g5v0d10v5 gates with the gate on VDD and the
n-well on TRIG. VDD at or above TRIG accumulates the well, so the capacitor holds 46 % of its value
at 0 V and 94 % from 0.5 V, and it couples 90 % of a 1 ns edge from an unpowered start
(notes/detector-3v3.md). M_d is an enhancement nfet_g5v0d10v5 with a 0.70 V threshold at ff,
105 C, so it stays off while the clamp fires (design review H3). The thick-oxide clamp's
gate-drain capacitance lifts GATE in the steeper 3.63 V wake ramp, so C_h, two more gate
capacitors on GATE (about 6.7 pF), shunts it (notes/ramp-gate-coupling-3v3.md). The clamp is
12000 um of 50/0.5 um fingers, sized by the same rail equation (notes/clamp-3v3-sizing.md).

## Ports

| port | type | layer in the LEF | function |
|---|---|---|---|
| VDD | supply, INOUT, USE POWER | met4, top bar over the clamp and the reverse diode | the domain's 1.8 V rail |
| VSS | ground, INOUT, USE GROUND | met4, bottom bar over the clamp and the reverse diode | the domain's ground |
| TRIM2, TRIM1, TRIM0 | strap inputs, INPUT, gate only | met2, left edge | tied to VDD (segment shorted) or VSS by a link of the integrating design |

nildar_3v3 has the same pins in the same order, with VDD the 3.3 V rail. As drawn, the straps are
at code 4 (TRIM2 = VDD, TRIM1 = TRIM0 = VSS). The datasheet gives each pin's position from
build/layout/nildar.lef and build/layout/nildar_3v3.lef. verilog/nildar.v and verilog/nildar_3v3.v
are blackboxes with the same ports, directions and order, for an integrator's netlist;
tests/test_verilog.py reads each in Icarus (nildar.verilog) and fails where its ports differ from
the LEF's pins.

## Macros

One Magic Tcl script, layout/draw.tcl, draws both macros' cells and top cells (`make layout`, one
Magic run a cell, because Magic writes the kit's rpm resistor marker only the first time a cell is
written in a session: notes/layout-rpm-marker.md). Each macro is one row, the detector, the driver,
the clamp and the reverse diode, between a VSS bar along its bottom edge and a VDD bar along its top edge, met3 and
met4 6 um wide, with the detector 0.3 um from the left edge so that the implants Magic grows on
output stay inside the LEF. TRIG and GATE are short routes between neighbouring cells. Magic writes
each LEF from the same script, with the VDD and VSS pins only over the clamp's and the reverse
diode's length of the bars
and the rest of the bars under obstructions, so that no integrator feeds the clamp from the
detector's end (tests/test_lef.py checks the pins' span against the clamp in each GDS). Each pin
must be strapped to the domain's rail along its whole length. tests/test_chipgds.py reads both
macros' GDS into one layout (nildar.chipgds) and fails where two cells share a name with
different contents.

In nildar the detector's MIM units lie below the VDD bar, outside its capm spacing, and their
bottom plate joins the bar's met3. The detector's 17 chain units lie in one row at one pitch with
a dummy at each end, each trimmed segment split about the row's centre so that a linear gradient
leaves R(code) / R(4) unchanged (notes/detector-layout.md). The clamp is one row of 300 fingers
with a p+ ring on VSS inside an n-well ring on VDD.

nildar_3v3 is drawn with the thick-oxide forms of the same ring procedure (mvpsd and mvnsd taps,
high-voltage n-wells at least 2.0 um from other wells). C_rc's two gates share one n-well on TRIG
inside an n+ ring, and the chain keeps the 1.8 V cell's centred order with a dummy at each end. The
driver holds M_f, M_d and R_pd (one straight body of 39.5 um) in a p+ ring, and C_h in its own
n-well on VSS, two columns either side of an n-tap strip so that no p+ strip lies more than 15 um
from a tap. The clamp is one row of eight devices of 30 fingers of 50/0.5 um with a p+ tap column
between devices, so that no finger's middle lies more than 15 um from a tap, inside thick-oxide
p+ and n+ rings. Its n-well keeps 2.5 um from C_h's in the top cell.

Each reverse diode is drawn by one procedure: n+ stripes 0.6 um wide between p+ stripes 0.6 um
wide, 0.3 um apart, every n+ point within 0.6 um of a tap, p+ straps on met1 and met2 down into the
VSS bar and the n+ stripes up through a met3 plate into the VDD bar. nildar's takes 200 stripes of
31 um to keep the macro's height, the variant's 124 of 50 um. Their metal is counted by hand in
notes/reverse-diode-layout.md (the farthest point 2.8 and 6.1 mohm from the pins in nildar, 2.0 K at
2.0 A for 100 ns at the hottest cut).

Areas from signoff (CELL.area_um2 in CI's run of 3b55c9d): nildar_rc_detector 3430 um2,
nildar_driver 1772 um2, nildar_clamp 5474 um2, nildar_rdiode 16317 um2, nildar 32726 um2 (16046 um2
before the reverse diode); nildar_3v3_rc_detector 4905 um2, nildar_3v3_driver 4447 um2,
nildar_3v3_clamp 14784 um2, nildar_3v3_rdiode 14451 um2, nildar_3v3 46343 um2 (30967 um2 before).
The reverse diode is half of each macro's area, because the kit's series resistance of
981 ohm um2 and the well's spreading need 6200 um of stripe to hold the estimate under 1.5 V.

## Metal under ESD current

The extraction carries no wire resistance, so notes/bus-resistance.md and
notes/bus-resistance-3v3.md count each clamp's metal by hand from the drawn squares and the cuts in
the GDS. With each pin strapped along its length, the bus from the pin to the farthest point of the
farthest finger is:

| macro | VDD, strapped | VSS, strapped | fed at one end of a pin only (VDD, VSS) | hottest part at 2.0 A, 100 ns, strapped | budget |
|---|---|---|---|---|---|
| nildar | 6.9 mohm (about 8.3 on a recount) | 17.8 mohm (about 19.3 on a recount) | 135 and 261 mohm | 48 K, via1 at the bar end of each source strip (4.4 x the kit's DC figure) | 50 mohm each, 100 K |
| nildar_3v3 | 7.8 mohm | 21.2 mohm | 129 and 385 mohm | 13 K, via1 at the bar end of each source strip (2.3 x the kit's DC figure) | 50 mohm each, 100 K |

Both meet the budget strapped and miss it fed from one end, so the strap along each pin is a
condition of use. The 1.8 V recount solves the bars as sheets, as the variant's count does, and
stays within the budget (notes/bus-resistance.md). Every strip, strap and cut stays under the
100 K adiabatic rise at 2.0 A for 100 ns, strapped; fed from one end, the bars themselves reach
67 K (nildar's VDD bar) and 56 K (nildar_3v3's VSS bar).

## Reverse stress

benches/reverse.sp, run for both macros through nildar.trimrun, drives VSS above VDD with a
1.33 A, 100 ns TLP pulse, unpowered, at code 4, every cell extracted, and nildar.reverse prints how
the plateau's current splits between the reverse diode, the clamp's channel and junctions, the
driver and the detector. The reversed rail is met on both macros (table above). In simulation the
clamp's drain junctions still take about half of the current (a third on the variant), because the
kit gives them no well resistance. Estimated by hand with the p-well paths in place (the clamp's
bodies behind 23 ohm, the diode behind its own spreading and the kit's series resistance), the
diode takes about 1.22 A and the reversed rail is 1.407 V on nildar and 1.341 V on nildar_3v3 at
ss_cold_rlow, the worst corner run, under 1.5 V. The kit's diode model states its high-injection
knee per m2 and its saturation current per um2; read in the unit of the saturation current, the
knee gives 1.668 V and 1.582 V, so the estimate stays listed (reverse_silicon in signoff/pending,
notes/reverse-diode.md).

### The model beside the transistors

nildar/model.py (equations in the docstring of its Model class, and notes/model.md) takes its
parameters from block runs that the model bench makes at each corner with every cell extracted
(nildar/blocks.py). These give the detector's R(code) and C on TRIG at -40, 27 and 105 C and at
the kit's res/cap sections, the follower's curve and R_pd, GATE's capacitance, the clamp's
I(V_GATE, V_D), the macro's leakage and the kit's mismatch spreads. The same command runs the
extracted tlp at 1.33 A. The datasheet's model table (doc/datasheet.md, The model) gives each
model figure beside its transistor figure from CI's run of 3b55c9d. The rail's equation divides by
TRIG's coupling from VDD, k = C_VT / C_TRIG at the pulse's plateau, from an AC block run (0.97 on
this macro, 0.90 on the variant). The model's rail at 1.33 A is 2.606 V at tt against 2.461 V
extracted, and 7.5 % high at worst (ss_cold_rlow).

The model's rail is at the macro's ports, as the capacitance-only extraction is. With the drawn
bus (19.3 mohm by hand, the mean over the fingers with the pins strapped) the die's rail reads
26 mV more. The model reads the rail high at every corner, because the pulse's edge leaves GATE
above what the current needs and the follower off, which the model's steady equation leaves out
(notes/model.md).

The model's idle current at 27 and 105 C is its fit through its own block runs, so it equals the
transistors' figure there by construction. Its use is between the block runs' temperatures, where
it is within 1.4 % at 0 and 70 C (tt).

The model's view of the trim finds the worst trimmed die at res x cap 1.179 of nominal, 105 C and
code 6, with a fit error of -2 % and +3 sigma of the chain's segment mismatch (0.84 % a segment,
measured). That die is 11.14 % off at tt, against the transistors' tau_trim of 6.01 % over their
24 samples, and 40.8 % before trim. With M_d the on-time after an edge that holds the rail at
2.5 V depends on the code. It is 1.25 us at code 0, 1.02 us at code 4 and 0.83 us at code 7
(model, tt), because M_d takes GATE down with TRIG.

### Planted faults

| configuration | fault | patch | fails |
|---|---|---|---|
| nildar | trim segment weights swapped, in the schematic and the layout | tests/faults/trim_weights_swapped.patch | tau_trim, and model_trim |
| nildar | R_pd ten times too large in the schematic and the drawn segments | tests/faults/rpd_decimal.patch | spike_recovery |
| nildar_core | one clamp finger's source off the VSS strap | tests/faults/finger_source_open.patch | lvs |
| nildar_macro | the TRIG route between detector and driver left open | tests/faults/trig_route_open.patch | lvs |
| nildar_3v3 | R_pd ten times too long in nildar_3v3_driver's schematic and its drawn body | tests/faults/rpd_3v3_tenfold.patch | spike_recovery |
| nildar_3v3_core | M_d's middle strip left off the TRIG lead in nildar_3v3_driver | tests/faults/md_trig_open.patch | lvs |
| nildar_3v3_macro | the GATE riser between driver and clamp in nildar_3v3 left out | tests/faults/gate_3v3_riser_open.patch | lvs |

Each was caught in CI's run of 3b55c9d. The R_pd faults still fail spike_recovery, whose figure R_pd
sets.

### Release bars

`signoff run --release` was last run on each configuration after CI's run of 1396eb1, before the
reverse diode, and was not run again for 3b55c9d. It ended:

    SIGNOFF PASS nildar: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS nildar_3v3: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS nildar_core: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS nildar_macro: 7 passed; not applicable: rebuilt, goals
    SIGNOFF PASS nildar_3v3_core: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS nildar_3v3_macro: 7 passed; not applicable: rebuilt, goals

No row of any configuration fails, so no check is left open under the release bars. The items on
signoff/pending (below) are the project's own open items, figures outside the rows (a larger spike,
the reversed rail on silicon) and 'tool:' items, and they stay open regardless.

## Open items and runs outside CI

signoff/pending holds what is not met or built, and CI prints it:

| item | why it is open |
|---|---|
| spike_level | powered recovery grows with the spike's size; it holds 3 us up to 3.71 A (425 V behind 50 ohm) at ff_hot_rhigh, three recorded attempts (notes/spike-level.md) |
| crossings | tool: signoff's corners pair res and cap; `make crossings` stands in |
| detector_mim_coupling | tool: the extraction counts about 164 fF of TRIG to VDD twice (above) |
| reverse_silicon | with the reverse diode the estimated silicon figure is 1.407 V at worst, under 1.5 V, but the kit's diode knee read in the unit of its saturation current gives 1.668 V (Reverse stress) |
| spike_level_3v3 | the variant's powered recovery also grows with the spike: on the schematics it held 3 us up to about 190 V (0.9 A) at ff_hot_rhigh; no attempt on the variant yet |
| spike_decoupling_3v3 | the variant's powered spike is judged at 100 pF only: at 20 pF a 130 V spike does not fire its clamp at ss_cold, and 200 V takes 3.15 us at ff_hot_rhigh |

`make crossings` (ff at 105 C and 1.62 V, ss at -40 C with res low and cap high, ff at 105 C with
res high and cap low, every cell extracted) met all 8 runs, and `make trim-decoupling` showed the
trim within 0.33 % up to 300 pF of decoupling and refusing 1 nF and 10 nF at five corners. Both
were run on commit 4ae69d2's cells (notes/crossings.md, notes/trim-procedure.md). `make
trim-decoupling-3v3` held the variant's trim within 0.44 % up to 300 pF and refused 1 nF and 10 nF
at five corners, on the leaves of commit e87f993 (notes/trim-3v3.md). The variant needs no
crossings run, because its capacitors are gates, which the kit's cap corner does not move, and its
corners already cross res against the process.

`make second-discharge` put a second 2 kV discharge on each macro 20 us after the first, at every
corner, on the extracted cells of commit 4a7eead before the reverse diode: the second peak reached
3.60 to 6.44 V on nildar and 4.94 to 11.84 V on nildar_3v3, over the single discharge's limit at
three corners of each (notes/second-discharge.md). It is not a row; the datasheet tells the test
flow to discharge the part between stresses. The crossings and the trim sweeps were not rerun with
the reverse diode in.

## Commands

    make          # Python packages, netlists and layout into build/, then `signoff run` on every configuration in signoff/
    make test     # Python packages (requirements.txt), netlists and layout, then the project's tests (pytest in tests/)

| target | what it does |
|---|---|
| `make sim BENCH=tlp CORNER=tt` | one bench at one corner, while designing |
| `make layout` | draws both macros' cells and top cells into build/layout/, with nildar.lef and nildar_3v3.lef |
| `make merged` | the clamps' extracted netlists with their parallel fingers merged, and the reverse diodes and both top cells with the kit's series resistance on each diode stripe (build/merged/), which the sign-off simulates; after `make layout` |
| `make extracted` | writes the 1.8 V cells' extracted netlists to build/extracted/ |
| `make layout-png` | remakes doc/macro.png and doc/macro_3v3.png |
| `make datasheet` | writes doc/datasheet.md and its plots from the last whole sign-off run in build/signoff/ |
| `make crossings` | the crossings, a hand run outside CI (notes/crossings.md), about 4 min |
| `make trim-decoupling` | the trim over the decoupling range, outside CI (notes/trim-procedure.md), about 4 min |
| `make trim-decoupling-3v3` | the same for the variant on its schematics (notes/trim-3v3.md), under 1 min |
| `make second-discharge` | a second 2 kV discharge 20 us after the first at every corner of both macros, outside CI (notes/second-discharge.md), about 13 min on 2 cores |
| `python3 -m nildar.chipgds A.gds B.gds` | reads GDS files into one layout and stops on a cell name given twice with different contents |
| `make sim CONFIG=signoff/nildar_3v3.toml BENCH=tlp` | one bench of the variant |

The datasheet is generated by nildar/datasheet.py from doc/datasheet.in.md, so the template is
edited and not the output. A deck also runs by hand from `benches/` after `make netlists` (`cd
benches; ngspice -b tlp.sp`), at the typical corner with the straps at code 4 and every cell its
schematic.

## CI time

| configuration | what it runs | time in CI's run of 3b55c9d |
|---|---|---|
| install, build and `make test` | apt and pip, netlists, layout, the merged clamps and diodes, the whole top cells, 210 tests | about 4 min |
| signoff/nildar.toml | every bench at five corners with the cells extracted, mismatch, 3 faults | spec 294 s, faults 371 s |
| signoff/nildar_3v3.toml | every bench at five corners with the cells extracted, mismatch, 1 fault | spec 339 s, faults 97 s |
| signoff/nildar_core.toml | DRC, LVS, extraction of four cells, two rows, 1 fault | about 6 min, beside the two above |
| signoff/nildar_macro.toml | DRC, LVS, LEF, extraction of the top cell, one row, 1 fault | about 8 min, beside the two above |
| signoff/nildar_3v3_core.toml | DRC, LVS, extraction of four cells, two rows, 1 fault | about 5 min, beside the two above |
| signoff/nildar_3v3_macro.toml | DRC, LVS, LEF, extraction of the top cell, one row, 1 fault | about 7 min, beside the two above |
| the whole of `.ci/run` | both macros drawn and extracted | 20 min 43 s on 8 cores |

The four drawn configurations run side by side with the two models configurations (.ci/run), so
their time is hidden behind the models configurations' 18 min. The reverse diodes' 324 stripes
(each its own device for LVS and extraction) cost most of the drawn configurations' growth, and the
spec time of both models configurations grew with the diode's junction on the rail and with the
model's new block run.

Each bench's time, measured at tt with one core and every row variant that the bench serves at
tt, mismatch samples left out (`signoff sim CONFIG BENCH --corner tt --samples 0 -j 1`), two to
five such runs side by side on the 8 cores. The drawn variant was timed first with Magic's
extraction as it stands (each of the 240 clamp fingers its own device, commit 9a6d0e8), before its
extracted rows landed. The 1.8 V macro's first column is the earlier measurement, each of its 300
fingers its own device. The last two columns are commit b4d849e with the clamps merged.

| bench | runs at tt (nildar, nildar_3v3) | nildar, each finger (s) | nildar_3v3, each finger (s) | nildar, merged (s) | nildar_3v3, merged (s) |
|---|---|---|---|---|---|
| tlp | 4, 4 | 75.4 | 79.4 | 17.8 | 40.8 |
| hbm | 4, 4 | 99.8 | 95.6 | 18.3 | 41.6 |
| ramp | 3, 3 | 45.4 | 54.0 | 16.0 | 34.6 |
| spike | 3, 1 | 153.3 | 63.0 | 21.0 | 34.8 |
| trim | 1, 1 | 29.1 | 39.0 | 12.5 | 31.9 |
| standby | 3, 4 | 17.3 | 36.2 | 12.0 | 29.7 |
| tester | 1, - | 14.1 | - | 11.2 | - |
| loop | 4, 4 | 221.3 | 126.8 | 19.1 | 34.2 |
| rc_tau | 1, 1 | 1.6 | 2.5 | 1.8 | 2.3 |
| model | 1, 1 | 75.0 | 165.9 | 40.8 | 135.0 |
| reverse | 1, - | 17.4 | - | 11.0 | - |
| sum at tt | | 749.7 | 662.4 | 181.5 | 385.0 |

With each finger its own device the two macros' benches came to about 1410 s at tt, against 750 s
for the 1.8 V macro alone in a CI of 17 min 37 s, which put CI with both macros extracted over
30 minutes. Merging the clamps' fingers cuts the sum to about 567 s. The variant's benches now
cost about twice the 1.8 V macro's, because its driver and detector hold thick-oxide gates of
several thousand um2 (C_h and C_rc) that stay separate devices.

## Tools the project needs

ngspice, xschem, Magic, Netgen, KLayout (its Python module in `$PYTHON_EXE`, for the picture and
the LEF test), the SKY130 kit under `PDK_ROOT` (default /opt/pdk), Python 3 with numpy, pytest,
matplotlib and klayout, GNU make, and `signoff`, the project's sign-off command. Only the last
line of `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything failing is
on the pending list, and it is not a sign-off. `.ci/run` installs what it uses, builds from
source, runs `make layout`, `make merged`, `make test` and `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the leaf schematics |
| `netlist/` | the top cell's netlist |
| `verilog/` | each macro's Verilog blackbox (ports and directions, power pins included) |
| `layout/` | the Magic Tcl script of both macros' cells and top cells, and the script of their pictures |
| `benches/` | plain ngspice decks and their fixture |
| `nildar/` | Python: measures, the production trim, the trimmed runs, the model and its block runs, the reverse split, the LEF reader, the blackbox check, the merge of the clamps' extracted fingers and the diodes' series resistance, the second discharge, the two-macro GDS read, the datasheet's generator and plots, the crossings and the decoupling sweep |
| `tests/` | pytest, its cases and the planted faults (tests/faults/) |
| `signoff/` | the locked limits (a verbatim copy), the six configurations and the pending list |
| `doc/` | the datasheet (generated, with its template and plots), the design review table (design_review.rst) and the picture of the macro |
| `notes/` | sizing and design-failure notes |

Generated netlists, layouts and runs go to `build/`, which is never committed.
