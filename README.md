# Nildar

Nildar is a trimmed, latch-up-free ESD power clamp for the 1.8 V rail of a power-gated SerDes
domain, in SKY130, delivered as IP. It sits between the domain's VDD and VSS and carries the
current of an ESD event on that rail while the rail stays at or below 4.0 V, and it stays off
through a legal 2 us power-up. The macro ships as the top cell `nildar` with its GDS (made by
`make layout`), its LEF abstract and its netlists. A second macro of the same topology,
`nildar_3v3`, guards the domain's 3.3 V I/O rail at or below 6.0 V on the kit's g5v0d10v5 devices;
it is built as schematics and not drawn yet. The integrator's reference is the datasheet,
doc/datasheet.md.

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
| `nildar` | top cell, drawn; netlist `netlist/nildar.spice` | the three cells, the VDD and VSS bars, TRIG and GATE | 348.5 x 46.0 |
| `nildar_rc_detector` | xschem schematic, drawn | C_rc (two 30 x 30 um MIM units), the 17-unit R_rc chain with a dummy at each end, S2 to S0 | 100.2 x 34.3 |
| `nildar_driver` | xschem schematic, drawn | M_f, M_d and R_pd | 79.6 x 22.3 |
| `nildar_clamp` | xschem schematic, drawn | M_c, 300 fingers in one row, with its bars | 161.0 x 34.0 |
| `nildar_3v3` | top netlist `netlist/nildar_3v3.spice`, not drawn | the variant's three cells | - |
| `nildar_3v3_rc_detector` | xschem schematic | C_rc (two pfet_g5v0d10v5 gates of 195.2/6 um in accumulation), the 17-unit chain of 3.14 kohm units, S2 to S0 of 56/0.5 um | - |
| `nildar_3v3_driver` | xschem schematic | M_f 400/0.5 um, M_d 2 x 10/0.5 um (enhancement), R_pd 44 kohm, C_h 6.7 pF on GATE | - |
| `nildar_3v3_clamp` | xschem schematic | M_c, 240 fingers of nfet_g5v0d10v5 50/0.5 um (12000 um) | - |

## Results

Every row of the specification and of the project's own configurations, at each corner, from
`.ci/run` on a clean clone of commit 901b740 with an empty HOME. The whole CI took 17 min 37 s on
8 cores. `signoff run` ended SIGNOFF PASS on signoff/nildar.toml (21 of 21 rows, 3 of 3 faults),
signoff/nildar_3v3.toml (15 of 15 rows, 1 of 1 fault), signoff/nildar_core.toml and
signoff/nildar_macro.toml, and `make test` gave 145 passed and 1 xfailed (the listed miss). Every
transistor figure of the 1.8 V macro below simulates all three cells extracted (Magic, capacitance
only, each of the 300 clamp fingers and the 17 chain units its own device). Rows whose name starts
with model are the Python model's. A range is the least and greatest of a row's variants or
mismatch samples.

| row | limit | unit | tt | ss_cold | ff_hot | ff_hot_rhigh | ss_cold_rlow | status |
|---|---|---|---|---|---|---|---|---|
| function_tt (TLP 1.33 A, peak rail) | <= 4.0 | V | 2.462 | - | - | - | - | met |
| tlp_peak (TLP 1.33 A) | <= 4.0 | V | 2.462 | 2.540 | 2.382 | 2.252 | 2.689 | met |
| hbm_rail (2 kV HBM, 1 us, after trim) | <= 4.0 | V | 2.649 | 2.705 | 2.586 | 2.581 | 2.846 | met |
| hbm_rail_4us (the discharge drained) | <= 4.0 | V | 2.649 | 2.705 | 2.586 | 2.581 | 3.282 | met |
| ramp_false_trigger (0 to 1.98 V in 2 us, after trim) | <= 2.0 | mA | 0.01059 | 0.01097 | 0.01782 | 0.03149 | 0.01083 | met |
| spike_recovery (1.98 V, 130 V spike) | <= 3.0 | us | 0.917 | 0.569 | 1.627 | 2.079 | 0.512 | met |
| standby (1.8 V, 27 C) | <= 1.0 | uA | 0.00244 | - | - | - | - | met |
| loop_stability (1.33 A, 100 pF) | >= 45 | deg | 98.8 | 102.0 | 97.4 | 96.9 | 102.6 | met |
| tau_trim (8 mismatch samples) | <= 15 | % | 1.40-1.93 | 0.33-0.81 | 0.94-6.01 | - | - | met |
| tau_pretrim (stretch, code 4) | printed | % | 6.37 | 29.07 | 14.05 | 42.67 | 22.29 | printed |
| model_agreement (model's rail at 1.33 A against extracted) | <= 10 | % | 3.47 | 4.64 | 4.09 | 4.09 | 4.90 | met |
| tlp_2a (stretch, 2.0 A) | <= 4.0 | V | 2.758 | 2.792 | 2.718 | 2.570 | 2.944 | met |
| leak_hot (stretch, ff, 105 C) | <= 5.0 | uA | - | - | 0.2264 | - | - | met |
| trim_fit (fit against tau(4) on TRIG, 8 samples) | <= 2.0 | % | 0.05-1.07 | 0.03-0.83 | 0.04-1.61 | - | - | met |
| trim_same_draw (second pass against first, 8 samples) | <= 0.01 | % | 0 | 0 | 0 | - | - | met |
| tester_step (printed) | >= 0 | uA | 21.25 | 21.35 | 21.67 | 21.87 | 21.15 | printed |
| rc_tau_code4 (printed, detector alone, corner's temperature) | printed | ns | 311.7 | 379.0 | 251.4 | 419.6 | 227.1 | printed |
| hbm_rail_decoupling (20 pF, 10 nF) | <= 4.0 | V | 2.11-2.68 | 2.20-2.74 | 2.03-2.61 | 1.99-2.60 | 2.29-2.87 | met |
| tlp_peak_decoupling (20 pF, 10 nF) | <= 4.0 | V | 2.35-2.47 | 2.44-2.54 | 2.27-2.39 | 2.15-2.26 | 2.57-2.69 | met |
| loop_stability_decoupling (20 pF, 1 nF, 10 nF) | >= 45 | deg | 68.8-98.8 | 77.1-102.0 | 64.4-97.4 | 63.8-96.9 | 78.0-102.5 | met |
| ramp_false_trigger_decoupling (20 pF, 10 nF) | <= 2.0 | mA | 0.0094-0.0109 | 0.0106-0.0113 | 0.0177-0.0178 | 0.0311-0.0315 | 0.0088-0.0113 | met |
| spike_recovery_decoupling (20 pF) | <= 3.0 | us | 0.902 | 0.526 | 1.613 | 2.058 | 0.465 | met |
| spike_recovery_10nf (10 nF, 350 V spike) | <= 3.0 | us | 1.048 | 0.543 | 1.868 | 2.170 | 0.669 | met |
| standby_decoupling (20 pF, 10 nF) | <= 1.0 | uA | 0.00244 | - | - | - | - | met |
| model_trim (model: worst trimmed die over res x cap, -40 to 105 C) | <= 15 | % | 11.14 | 11.18 | 11.17 | 11.17 | 11.18 | met |
| model_trim_3sigma (model: mean + 3 sigma of 20000 dies, printed) | <= 15 | % | 10.06 | 10.02 | 10.18 | 10.18 | 10.02 | printed |
| reverse_rail (VSS above VDD, 1.33 A, code 4) | <= 1.5 | V | 1.064 | 1.135 | 0.974 | 0.974 | 1.135 | met |
| core_tlp_peak (nildar_core: three cells extracted alone, code 4) | <= 4.0 | V | 2.446 | 2.493 | 2.382 | - | - | met |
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
1.98 V at every corner. The three configurations are signoff/nildar.toml (kind models, every
locked row, the cells extracted in every bench), signoff/nildar_core.toml (kind analog, each drawn
cell alone: DRC, LVS, extraction and two rows) and signoff/nildar_macro.toml (kind analog, the top
cell with its LEF: DRC, LVS, the LEF check, extraction and one row). The datasheet's tables and
plots come from the same run (`make datasheet` in that clone).

The extraction holds about 164 fF from TRIG to VDD over the MIM units' top plates, which the kit's
MIM model already counts, so every extracted tau reads about 4.6 % high and the code picked at tt
is 5, not 4. The trim absorbs it (pending row detector_mim_coupling, notes/detector-layout.md).

### nildar_3v3 beside nildar

The variant's rows are the project's own (signoff/nildar_3v3.toml, the 6.0 V rail limit and the
1.8 V macro's others) and run on the three leaves' schematics, with the n-well's load on TRIG and
TRIG's wire load estimated in nildar_3v3_rc_detector, because the variant is not drawn. Each figure is the
worst over the five corners of each configuration, from the same CI run of 901b740; the margin is
the distance to the limit and its share of the limit.

| row | unit | nildar limit | nildar worst (corner) | margin | nildar_3v3 limit | nildar_3v3 worst (corner) | margin |
|---|---|---|---|---|---|---|---|
| tlp_peak | V | <= 4 | 2.689 (ss_cold_rlow) | 1.31 (33 %) | <= 6 | 4.403 (ss_cold_rlow) | 1.60 (27 %) |
| hbm_rail | V | <= 4 | 2.846 (ss_cold_rlow) | 1.15 (29 %) | <= 6 | 4.966 (ss_cold_rlow) | 1.03 (17 %) |
| hbm_rail_4us | V | <= 4 | 3.282 (ss_cold_rlow) | 0.718 (18 %) | <= 6 | 5.507 (ss_cold_rlow) | 0.493 (8 %) |
| ramp_false_trigger | mA | <= 2 | 0.03149 (ff_hot_rhigh) | 1.97 (98 %) | <= 2 | 0.1836 (ff_hot_rhigh) | 1.82 (91 %) |
| spike_recovery | us | <= 3 | 2.079 (ff_hot_rhigh) | 0.921 (31 %) | <= 3 | 2.850 (ff_hot_rhigh) | 0.150 (5 %) |
| standby | uA | <= 1 | 0.002444 (tt) | 0.998 (100 %) | <= 1 | 0.008711 (tt) | 0.991 (99 %) |
| loop_stability | deg | >= 45 | 96.93 (ff_hot_rhigh) | 51.9 (115 %) | >= 45 | 107.8 (ss_cold) | 62.8 (140 %) |
| tau_trim | % | <= 15 | 6.006 (ff_hot) | 8.99 (60 %) | <= 15 | 4.501 (ss_cold) | 10.5 (70 %) |
| trim_fit | % | <= 2 | 1.612 (ff_hot) | 0.388 (19 %) | <= 2 | 1.472 (ff_hot) | 0.528 (26 %) |
| tau_pretrim | % | printed | 42.67 (ff_hot_rhigh) | - | printed | 25.83 (ff_hot_rhigh) | - |
| rc_tau_code4 | ns | printed | 227.1 to 419.6 | - | printed | 244.5 to 356.5 | - |
| hbm_rail_decoupling | V | <= 4 | 2.866 (ss_cold_rlow) | 1.13 (28 %) | <= 6 | 5.422 (ss_cold_rlow) | 0.578 (10 %) |
| tlp_peak_decoupling | V | <= 4 | 2.694 (ss_cold_rlow) | 1.31 (33 %) | <= 6 | 4.411 (ss_cold_rlow) | 1.59 (26 %) |
| loop_stability_decoupling | deg | >= 45 | 63.76 (ff_hot_rhigh) | 18.8 (42 %) | >= 45 | 85.28 (ss_cold) | 40.3 (90 %) |
| ramp_false_trigger_decoupling | mA | <= 2 | 0.03149 (ff_hot_rhigh) | 1.97 (98 %) | <= 2 | 0.1836 (ff_hot_rhigh) | 1.82 (91 %) |
| spike_recovery_decoupling | us | <= 3 | 2.058 (ff_hot_rhigh) | 0.942 (31 %) | - | pending (spike_decoupling_3v3) | - |
| spike_recovery_10nf | us | <= 3 | 2.170 (ff_hot_rhigh) | 0.830 (28 %) | - | pending (spike_decoupling_3v3) | - |
| standby_decoupling | uA | <= 1 | 0.002444 (tt) | 0.998 (100 %) | <= 1 | 0.008711 (tt) | 0.991 (99 %) |
| model_trim | % | <= 15 | 11.18 (ss_cold) | 3.82 (25 %) | <= 15 | 10.18 (ss_cold) | 4.82 (32 %) |
| model_trim_3sigma | % | <= 15 | 10.18 (ff_hot_rhigh) | 4.82 (32 %) | <= 15 | 9.495 (ss_cold_rlow) | 5.51 (37 %) |
| tlp_2a | V | <= 4 | 2.944 (ss_cold_rlow) | 1.06 (26 %) | <= 6 | 4.878 (ss_cold_rlow) | 1.12 (19 %) |
| leak_hot | uA | <= 5 | 0.2264 (ff_hot) | 4.77 (95 %) | <= 5 | 1.538 (ff_hot) | 3.46 (69 %) |
| model_agreement | % | <= 10 | 4.900 (ss_cold_rlow) | 5.10 (51 %) | - | not built for the variant | - |
| reverse_rail | V | <= 1.5 | 1.135 (ss_cold_rlow) | 0.365 (24 %) | - | not run for the variant | - |
| md_peak_spike (M_d's peak current, 3.63 V spike) | uA | - | not a row | - | printed | 521.4 (ff_hot), 559.8 (ff_hot_rhigh) | - |
| md_peak_ramp (M_d's peak current, 3.63 V ramp) | uA | - | not a row | - | printed | 0.000498 (ff_hot), 0.00134 (ff_hot_rhigh) | - |

The variant's thinnest margins are the powered recovery (0.15 us at ff_hot_rhigh) and the HBM rail
over 4 us (0.49 V at ss_cold_rlow). Both hang on R_pd, which sets tau_g between them. In the
length sweep of notes/driver-3v3.md (the other leaves as built, after trim) the HBM row reaches
6.0 V at about 40.3 um and the recovery 3 us at about 45.5 um, so the drawn 43 um sits 6 % from
either end of its window. The corners already hold R_pd's sheet and temperature spread, so the
window is what remains for its mismatch and the layout's contacts. M_d's peak current in the spike,
521 to 560 uA, flows from GATE to TRIG 2 ns after the spike's falling edge, when the clamp is
already under 7 mA: it is M_d taking GATE down after TRIG. While the spike lasts it carries at most
0.39 nA, and in the ramp at most 0.0013 uA (notes/driver-3v3.md, design review H3).

nildar_3v3 at each corner (schematic, from the same run):

| row | limit | unit | tt | ss_cold | ff_hot | ff_hot_rhigh | ss_cold_rlow | status |
|---|---|---|---|---|---|---|---|---|
| tlp_peak (TLP 1.33 A) | <= 6.0 | V | 4.060 | 4.194 | 3.967 | 3.797 | 4.403 | met |
| hbm_rail (2 kV HBM, 1 us, after trim) | <= 6.0 | V | 4.557 | 4.578 | 4.576 | 4.572 | 4.966 | met |
| hbm_rail_4us (the discharge drained) | <= 6.0 | V | 4.557 | 4.578 | 4.576 | 4.572 | 5.507 | met |
| ramp_false_trigger (0 to 3.63 V in 2 us, after trim) | <= 2.0 | mA | 0.02177 | 0.02119 | 0.09057 | 0.1836 | 0.02068 | met |
| spike_recovery (3.63 V, 130 V spike, 100 pF) | <= 3.0 | us | 1.192 | 1.073 | 2.161 | 2.850 | 0.990 | met |
| standby (3.3 V, 27 C) | <= 1.0 | uA | 0.008711 | - | - | - | - | met |
| md_peak_spike (printed) | - | uA | - | - | 521.4 | 559.8 | - | printed |
| md_peak_ramp (printed) | - | uA | - | - | 0.000498 | 0.00134 | - | printed |
| loop_stability (1.33 A, 100 pF) | >= 45 | deg | 109.7 | 107.8 | 112.1 | 111.6 | 108.0 | met |
| tau_trim (8 mismatch samples) | <= 15 | % | 3.09-4.23 | 3.26-4.50 | 1.61-2.63 | - | - | met |
| trim_fit (fit against tau(4) on TRIG, 8 samples) | <= 2.0 | % | 0.13-1.28 | 0.10-1.07 | 0.17-1.47 | - | - | met |
| tau_pretrim (stretch, code 4) | printed | % | 4.33 | 13.61 | 5.32 | 25.83 | 14.49 | printed |
| rc_tau_code4 (printed, detector alone) | printed | ns | 297.2 | 324.7 | 268.4 | 356.5 | 244.5 | printed |
| hbm_rail_decoupling (20 pF, 10 nF) | <= 6.0 | V | 3.29-4.40 | 3.42-4.57 | 3.20-4.23 | 3.15-4.27 | 3.95-5.42 | met |
| tlp_peak_decoupling (20 pF, 10 nF) | <= 6.0 | V | 3.87-4.07 | 4.01-4.20 | 3.77-3.97 | 3.68-3.81 | 4.16-4.41 | met |
| loop_stability_decoupling (20 pF, 1 nF, 10 nF) | >= 45 | deg | 89.6-109.8 | 85.3-107.8 | 94.7-112.3 | 94.0-111.7 | 85.4-108.0 | met |
| ramp_false_trigger_decoupling (20 pF, 10 nF) | <= 2.0 | mA | 0.0218 | 0.0212 | 0.0900-0.0906 | 0.1814-0.1836 | 0.0207 | met |
| standby_decoupling (20 pF, 10 nF) | <= 1.0 | uA | 0.008711 | - | - | - | - | met |
| model_trim (model) | <= 15 | % | 10.17 | 10.18 | 10.17 | 10.17 | 10.18 | met |
| model_trim_3sigma (model, printed) | <= 15 | % | 9.41 | 9.49 | 9.41 | 9.42 | 9.49 | printed |
| tlp_2a (stretch, 2.0 A) | <= 6.0 | V | 4.611 | 4.674 | 4.606 | 4.420 | 4.878 | met |
| leak_hot (stretch, 3.63 V, 105 C) | <= 5.0 | uA | - | - | 1.538 | - | - | met |

| corner | process | supply | temperature | res and cap | code picked at nominal |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | nominal | 5 |
| ss_cold | ss | 3.0 V | -40 C | high | 6 |
| ff_hot | ff | 3.6 V | 105 C | low | 3 |
| ff_hot_rhigh (the project's) | ff | 3.6 V | 105 C | high | 6 |
| ss_cold_rlow (the project's) | ss | 3.0 V | -40 C | low | 2 |

The variant's capacitors are MOS gates, so the kit's cap corner moves only the fixture's
decoupling. Its powered rows run at 3.63 V at every corner. The model's rail at 1.33 A reads 6 to
11 % below the schematic's (3.72 against 4.06 V at tt), and its tau(4) at 27 C is within 1.3 % of
the tester's (313.8 against 315.3 ns at tt); the variant has no model agreement row yet.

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
| VDD | supply | met4, top bar over the clamp | the domain's 1.8 V rail |
| VSS | ground | met4, bottom bar over the clamp | the domain's ground |
| TRIM2, TRIM1, TRIM0 | strap inputs, gate only | met2, left edge | tied to VDD (segment shorted) or VSS by a link of the integrating design |

As drawn, the straps are at code 4 (TRIM2 = VDD, TRIM1 = TRIM0 = VSS). The datasheet gives each
pin's position from build/layout/nildar.lef.

## Macro

![drawn macro: detector (left), driver, clamp (right)](doc/macro.png)

One Magic Tcl script, layout/draw.tcl, draws the three cells and the top cell (`make layout`, one
Magic run a cell, because Magic writes the kit's rpm resistor marker only the first time a cell is
written in a session: notes/layout-rpm-marker.md). The macro is one row, the detector, the driver
and the clamp, between a VSS bar along its bottom edge and a VDD bar along its top edge, each met3
and met4 6 um wide. The detector's MIM units lie below the VDD bar, outside its capm spacing, and
their bottom plate joins the bar's met3. TRIG and GATE are short routes between neighbouring
cells. Magic writes the LEF from the same script, with the VDD and VSS pins only over the clamp's
length of the bars and the rest of the bars under obstructions, so that no integrator feeds the
clamp from the detector's end (tests/test_lef.py checks the pins' span against the clamp in the
GDS). Each pin must be strapped to the domain's rail along its whole length.

The detector's 17 chain units lie in one row at one pitch with a dummy at each end, each trimmed
segment split about the row's centre so that a linear gradient leaves R(code) / R(4) unchanged
(notes/detector-layout.md). The clamp is one row of 300 fingers with a p+ ring on VSS inside an
n-well ring on VDD. Areas from signoff: nildar_rc_detector 3430 um2, driver 1772 um2, clamp 5474 um2,
nildar 16038 um2.

## Metal under ESD current

The extraction carries no wire resistance, so notes/bus-resistance.md counts the clamp's metal by
hand from the drawn squares and the cuts in the GDS. With each pin strapped along its length, the
bus from the pin to the farthest point of the farthest finger is 6.9 mohm on VDD and 17.8 mohm on
VSS, against 50 mohm each. Fed at one end of a pin only, it is 135 and 261 mohm, so the strap is a
condition of use. At 2.0 A for 100 ns every strip, strap and cut stays under the 100 K adiabatic
rise allowed. The largest rises are 67 K in the VDD bar fed from one end, 48 K in the via1 cuts at
the bar end of each source strip (1.28 mA a cut, 4.4 times the kit's DC figure) and 22 K in the
licon cuts.

## Reverse stress

benches/reverse.sp drives VSS above VDD with a 1.33 A, 100 ns TLP pulse, unpowered, at code 4. The
reversed rail is met on the extracted cells (table above), but 97.6 to 97.7 % of the current flows
in the clamp's drain junctions and 0.03 to 0.17 % in its channel, because the follower drains GATE
towards VDD in reverse (GATE 0.25 to 0.31 V above VDD at 90 ns). The driver carries 2.2 %. The
kit's junction models hold no p-well resistance. Counted by hand from the drawn tap spacing, the
p-well path raises the estimated silicon figure to 2.17 V at tt, 2.22 V at ss_cold_rlow and
2.05 V at ff_hot, over the 1.5 V limit (notes/reverse-path.md). More taps do not close it, and
the mend is a reverse device beside the clamp, an architecture change that is listed open
(reverse_silicon in signoff/pending).

### The model beside the transistors

nildar/model.py (equations in the docstring of its Model class, and notes/model.md) takes its
parameters from block runs that the model bench makes at each corner with every cell extracted
(nildar/blocks.py). These give the detector's R(code) and C on TRIG at -40, 27 and 105 C and at
the kit's res/cap sections, the follower's curve and R_pd, GATE's capacitance, the clamp's
I(V_GATE, V_D), the macro's leakage and the kit's mismatch spreads. The same command runs the
extracted tlp at 1.33 A. The table gives each model figure beside its transistor figure from CI's
run of 901b740.

| corner | code | rail at 1.33 A: model / extracted (V) | tau(4) at 27 C: model / tester on TRIG (ns) | ramp 0 to 1.98 V: model / transistors (mA) | idle current: model / transistors (uA) |
|---|---|---|---|---|---|
| tt | 5 | 2.547 / 2.462 (3.5 %) | 319.5 / 321.4 | 0.0091 / 0.0106 | 0.00244 / 0.00244 (standby, 27 C) |
| ss_cold | 7 | 2.658 / 2.540 (4.6 %) | 398.3 / 400.0 | 0.0095 / 0.0110 | - |
| ff_hot | 1 | 2.480 / 2.382 (4.1 %) | 247.0 / 249.3 | 0.0164 / 0.0178 | 0.2264 / 0.2264 (leak_hot, 105 C) |
| ff_hot_rhigh | 7 | 2.344 / 2.252 (4.1 %) | 410.5 / 412.6 | 0.0256 / 0.0315 | - |
| ss_cold_rlow | 1 | 2.821 / 2.689 (4.9 %) | 239.9 / 241.7 | 0.0087 / 0.0108 | - |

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
| nildar_3v3 | R_pd ten times too large in nildar_3v3_driver's schematic | tests/faults/rpd_3v3_tenfold.patch | spike_recovery |

Each was caught in CI's run of 901b740.

## Open items and runs outside CI

signoff/pending holds what is not met or built, and CI prints it:

| item | why it is open |
|---|---|
| spike_level | powered recovery grows with the spike's size; it holds 3 us up to 3.71 A (425 V behind 50 ohm) at ff_hot_rhigh, three recorded attempts (notes/spike-level.md) |
| crossings | tool: signoff's corners pair res and cap; `make crossings` stands in |
| detector_mim_coupling | tool: the extraction counts about 164 fF of TRIG to VDD twice (above) |
| reverse_silicon | the estimated silicon figure of the reversed rail is over 1.5 V (Reverse stress) |
| spike_level_3v3 | the variant's powered recovery also grows with the spike: it holds 3 us up to about 190 V (0.9 A) at ff_hot_rhigh; no attempt on the variant yet |
| spike_decoupling_3v3 | the variant's powered spike is judged at 100 pF only: at 20 pF a 130 V spike does not fire its clamp at ss_cold, and 200 V takes 3.15 us at ff_hot_rhigh |
| nildar_3v3_drawn | the variant is not drawn: its rows are on schematics with estimated well and wire loads on TRIG |

`make crossings` (ff at 105 C and 1.62 V, ss at -40 C with res low and cap high, ff at 105 C with
res high and cap low, every cell extracted) met all 8 runs, and `make trim-decoupling` showed the
trim within 0.33 % up to 300 pF of decoupling and refusing 1 nF and 10 nF at five corners. Both
were run on commit 4ae69d2's cells (notes/crossings.md, notes/trim-procedure.md). `make
trim-decoupling-3v3` held the variant's trim within 0.44 % up to 300 pF and refused 1 nF and 10 nF
at five corners, on the leaves of commit e87f993 (notes/trim-3v3.md). The variant needs no
crossings run, because its capacitors are gates, which the kit's cap corner does not move, and its
corners already cross res against the process.

## Commands

    make          # Python packages, netlists and layout into build/, then `signoff run` on every configuration in signoff/
    make test     # Python packages (requirements.txt), netlists and layout, then the project's tests (pytest in tests/)

| target | what it does |
|---|---|
| `make sim BENCH=tlp CORNER=tt` | one bench at one corner, while designing |
| `make layout` | draws the cells and the top cell into build/layout/, with nildar.lef |
| `make extracted` | writes the cells' extracted netlists to build/extracted/ |
| `make layout-png` | remakes doc/macro.png |
| `make datasheet` | writes doc/datasheet.md and its plots from the last whole sign-off run in build/signoff/ |
| `make crossings` | the crossings, a hand run outside CI (notes/crossings.md), about 4 min |
| `make trim-decoupling` | the trim over the decoupling range, outside CI (notes/trim-procedure.md), about 4 min |
| `make trim-decoupling-3v3` | the same for the variant on its schematics (notes/trim-3v3.md), under 1 min |
| `make sim CONFIG=signoff/nildar_3v3.toml BENCH=tlp` | one bench of the variant |

The datasheet is generated by nildar/datasheet.py from doc/datasheet.in.md, so the template is
edited and not the output. A deck also runs by hand from `benches/` after `make netlists` (`cd
benches; ngspice -b tlp.sp`), at the typical corner with the straps at code 4 and every cell its
schematic.

## CI time

| configuration | what it runs | time in CI's run of 901b740 |
|---|---|---|
| install, build and `make test` | apt and pip, netlists, layout, 146 tests | not timed alone (the rest of the whole run) |
| signoff/nildar.toml | every bench at five corners with the cells extracted, mismatch, 3 faults | spec 562 s, faults 328 s |
| signoff/nildar_3v3.toml | every bench at five corners on the schematics, mismatch, 1 fault | spec 54 s, faults 8 s |
| signoff/nildar_core.toml | DRC, LVS, extraction of three cells, two rows, 1 fault | checks of 10 to 18 s each |
| signoff/nildar_macro.toml | DRC, LVS, LEF, extraction of the top cell, one row, 1 fault | checks of 2 to 19 s each |
| the whole of `.ci/run` | both macros | 17 min 37 s on 8 cores |

The same spec check took 569 s in the run of b602140, 449 s in the run of e87f993 and 468 s in the
run of 4ae69d2, on the same 1.8 V cells, so its time moves by about a quarter from run to run on this machine.

Each bench's time, measured once at tt with one core and every row variant that the bench serves
at tt, mismatch samples left out (`signoff sim CONFIG BENCH --corner tt --samples 0 -j 1`). The
1.8 V macro's were taken on its extracted cells, which have not changed since commit da9640f, and
the variant's on the schematics of commit b602140.

| bench | nildar: runs at tt | nildar: time (s) | nildar_3v3: runs at tt | nildar_3v3: time (s) |
|---|---|---|---|---|
| tlp | 4 | 75.4 | 4 | 11.4 |
| hbm | 4 | 99.8 | 4 | 9.6 |
| ramp | 3 | 45.4 | 3 | 6.7 |
| spike | 3 | 153.3 | 1 | 3.8 |
| trim | 1 | 29.1 | 1 | 4.0 |
| standby | 3 | 17.3 | 4 | 3.4 |
| tester | 1 | 14.1 | - | - |
| loop | 4 | 221.3 | 4 | 6.2 |
| rc_tau | 1 | 1.6 | 1 | 1.5 |
| model | 1 | 75.0 | 1 | 15.8 |
| reverse | 1 | 17.4 | - | - |
| sum at tt | | 749.7 | | 62.4 |

Five corners of these sums on 8 cores come to about 470 s for nildar and 39 s for nildar_3v3,
and the mismatch samples (8 trimmed dies at each of three corners) add the rest of the spec checks'
times above, an estimate by hand. The variant's benches run on its schematics, where the 1.8 V macro's run on 300 extracted
fingers and 17 extracted chain units. The drawn variant's benches are not timed yet.

## Tools the project needs

ngspice, xschem, Magic, Netgen, KLayout (its Python module in `$PYTHON_EXE`, for the picture and
the LEF test), the SKY130 kit under `PDK_ROOT` (default /opt/pdk), Python 3 with numpy, pytest,
matplotlib and klayout, GNU make, and `signoff`, the project's sign-off command. Only the last
line of `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything failing is
on the pending list, and it is not a sign-off. `.ci/run` installs what it uses, builds from
source, runs `make layout`, `make test` and `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the leaf schematics |
| `netlist/` | the top cell's netlist |
| `layout/` | the Magic Tcl script of the cells and the top cell, and the script of its picture |
| `benches/` | plain ngspice decks and their fixture |
| `nildar/` | Python: measures, the production trim, the trimmed runs, the model and its block runs, the reverse split, the LEF reader, the datasheet's generator and plots, the crossings and the decoupling sweep |
| `tests/` | pytest, its cases and the planted faults (tests/faults/) |
| `signoff/` | the locked limits (a verbatim copy), the three configurations and the pending list |
| `doc/` | the datasheet (generated, with its template and plots), the design review table (design_review.rst) and the picture of the macro |
| `notes/` | sizing and design-failure notes |

Generated netlists, layouts and runs go to `build/`, which is never committed.
