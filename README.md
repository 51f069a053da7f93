# Nildar

Nildar is a trimmed, latch-up-free ESD power clamp for the 1.8 V rail of a power-gated SerDes
domain, in SKY130, delivered as IP. An RC edge detector with a 3-bit strapped trim of its time
constant drives the gate of a wide nfet_01v8 clamp through a source follower; the follower has no
pfet, no inverting stage and no positive feedback, so no state can hold the clamp on (the
"Darlington" drive of *Design of a Latchup-Free ESD Power Clamp for Smart Power ICs*, section
III). A pull-down R_pd holds the clamp gate through the tail of an HBM discharge and lets it go
on a powered rail within 3 us.

## Block diagram

```
 VDD ──┬──────────────────────────┬───────────────────────┬────────
       │                          │ drain                 │ drain
     C_rc 3.6 pF                 M_f follower            M_c clamp
     (MIM, met3 plate on VDD)     │ nfet 80/0.15 um       │ 300 fingers
       │                          │                       │ of 20/0.18 um
 TRIG ─┼──────────────── gate of M_f   source ── GATE ────┤ gate
       │                                         │        │
     R_fix = 10 Ru                             R_pd       │ source
       │                                       140 kohm   │
     4 Ru ── shorted by S2 when TRIM2 = VDD      │        │
     2 Ru ── shorted by S1 when TRIM1 = VDD      │        │
     1 Ru ── shorted by S0 when TRIM0 = VDD      │        │
       │                                         │        │
 VSS ──┴─────────────────────────────────────────┴────────┴────────

 R_rc = R_fix + (7 - code) x Ru, Ru = 6.25 kohm of res_high_po 0.69 um; S2..S0 nfet_01v8 10/0.15 um.
 TRIM2..TRIM0: gate-only strap inputs, each tied to VDD or VSS by a link of the integrating
 design; as drawn, code 4 (TRIM2 = VDD, TRIM1 = TRIM0 = VSS).
 tau = R_rc x C_rc = 298 ns at code 4, tt (rc_tau bench, detector alone; 303 ns on the macro's TRIG);
 tau_g = R_pd x C_gate, about 1.1 us (C_gate about 8 pF, an estimate). Production trim: the tester steps the supply by 300 mV at
 code 4 and 27 C, the procedure (nildar/trim.py) fits the pin current and picks the code whose
 tau is nearest 297.4 ns, the temperature centre (notes/trim-centre.md).
```

Cells: `rc_detector`, `driver` and `clamp` are xschem schematics in `xschem/`; the top,
`netlist/nildar.spice` (ports VDD VSS TRIM2 TRIM1 TRIM0), is hand-written SPICE with the three
instances and nothing else.

## Results

Every row of the specification and of the project's own configuration, at each corner, from the
run `signoff run signoff/nildar.toml` of this tree (report build/signoff/nildar/report.json;
spec/table.md and spec/values.csv beside it), which ended SIGNOFF OPEN: everything failing is on
`signoff/pending`. Netlist: **schematic** for every figure; no cell is drawn yet, so the rows the
specification judges on the extracted core (tlp_peak, hbm_rail, ramp_false_trigger, tlp_2a) are
schematic figures until the layout lands (pending: layout_driver_clamp, nildar_core). No figure
here comes from a model; model_agreement has no model yet.

Trimmed runs: each die (corner, mismatch sample) is trimmed as in production (nildar.trimrun:
tester record at code 4 and 27 C, the procedure nildar.trim, then the bench at the picked code at
the corner's temperature). hbm and ramp run at the picked code; tlp and spike at the picked code
and at code 4, the worse printed. Codes picked at nominal: tt 4, ss_cold 7, ff_hot 0,
ff_hot_rhigh 7, ss_cold_rlow 0. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res/cap
high), ff_hot (ff, 1.98 V, 105 C, res/cap low), and the project's ff_hot_rhigh (ff, 1.98 V, 105 C,
res/cap high) and ss_cold_rlow (ss, 1.62 V, -40 C, res/cap low). Rows with vdd = 1.98 run at
1.98 V at every corner. A range is the least and greatest of a row's variants or samples.

| row | limit | unit | tt | ss_cold | ff_hot | ff_hot_rhigh | ss_cold_rlow | status |
|---|---|---|---|---|---|---|---|---|
| function_tt (TLP 1.33 A, peak rail) | <= 4.0 | V | 2.486 | - | - | - | - | met |
| tlp_peak (TLP 1.33 A) | <= 4.0 | V | 2.486 | 2.585 | 2.444 | 2.302 | 2.743 | met (schematic) |
| hbm_rail (2 kV HBM, 1 us, after trim) | <= 4.0 | V | 2.694 | 2.746 | 2.656 | 2.645 | 2.895 | met (schematic) |
| hbm_rail_4us (the discharge drained) | <= 4.0 | V | 2.694 | 2.746 | 2.656 | 2.645 | 3.344 | met |
| ramp_false_trigger (0 to 1.98 V in 2 us, after trim) | <= 2.0 | mA | 0.00686 | 0.00818 | 0.01253 | 0.02107 | 0.00701 | met (schematic) |
| spike_recovery (1.98 V, 130 V spike) | <= 3.0 | us | 1.094 | 0.636 | 1.996 | 2.629 | 0.499 | met |
| standby (1.8 V, 27 C) | <= 1.0 | uA | 0.00443 | - | - | - | - | met |
| loop_stability (1.33 A, 100 pF) | >= 45 | deg | 105.7 | 105.7 | 104.6 | 103.7 | 106.4 | met |
| tau_trim (8 mismatch samples) | <= 15 | % | 0.72-1.38 | 4.57-5.48 | 0.05-6.03 | - | - | met |
| tau_pretrim (stretch, code 4) | printed | % | 1.04 | 23.24 | 18.78 | 36.49 | 26.67 | printed |
| model_agreement | <= 10 | % | - | - | - | - | - | pending: no model yet |
| tlp_2a (stretch, 2.0 A) | <= 4.0 | V | 2.784 | 2.846 | 2.785 | 2.632 | 3.000 | met |
| leak_hot (stretch, ff, 105 C) | <= 5.0 | uA | - | - | 0.241 | - | - | met |
| trim_fit (fit against tau(4) on TRIG, 8 samples) | <= 2.0 | % | 0.19-0.86 | 0.03-0.53 | 0.09-1.07 | - | - | met |
| trim_same_draw (second pass against first, 8 samples) | <= 0.01 | % | 0 | 0 | 0 | - | - | met |
| tester_step (printed) | >= 0 | uA | 21.17 | 21.29 | 21.51 | 21.74 | 21.04 | printed |
| rc_tau_code4 (printed, detector alone) | printed | ns | 298.3 | 364.5 | 239.3 | 403.5 | 216.2 | printed |
| hbm_rail_decoupling (20 pF, 10 nF) | <= 4.0 | V | 2.12-2.76 | 2.21-2.82 | 2.04-2.73 | 2.01-2.71 | 2.26-2.92 | met |
| tlp_peak_decoupling (20 pF, 10 nF) | <= 4.0 | V | 2.36-2.49 | 2.48-2.59 | 2.31-2.45 | 2.19-2.31 | 2.62-2.75 | met |
| loop_stability_decoupling (20 pF, 1 nF, 10 nF) | >= 45 | deg | 82.9-105.7 | 82.5-105.7 | 79.7-104.6 | 78.4-103.7 | 83.5-106.3 | met |
| ramp_false_trigger_decoupling (20 pF, 10 nF) | <= 2.0 | mA | 0.0069-0.0071 | 0.0082 | 0.0125 | 0.0209-0.0211 | 0.0063-0.0075 | met |
| spike_recovery_decoupling (20 pF) | <= 3.0 | us | 1.075 | 0.607 | 1.964 | 2.618 | 0.478 | met |
| spike_recovery_10nf (10 nF, 350 V spike) | <= 3.0 | us | 1.328 | 0.665 | 2.380 | 2.865 | 1.043 | met |
| standby_decoupling (20 pF, 10 nF) | <= 1.0 | uA | 0.00443 | - | - | - | - | met |

Planted faults (`signoff run`, faults 2 of 2 caught): trim segment weights swapped
(tests/faults/trim_weights_swapped.patch) fails tau_trim; R_pd ten times too large
(tests/faults/rpd_decimal.patch) fails spike_recovery.

Outside CI (make targets, results in notes/): `make crossings` (ff, 105 C, 1.62 V; ss, -40 C,
res low with cap high; ff, 105 C, res high with cap low: all met, notes/crossings.md) and
`make trim-decoupling` (the production trim holds its 2% up to 300 pF of domain decoupling with
the tester's stated supply tail, and refuses the trace above it: notes/trim-procedure.md). Rows
above 300 pF take the code that the same die gets at 300 pF. Recovery grows with the spike's
size at ff_hot_rhigh (notes/spike-level.md; pending: spike_level).

## Commands

    make          # Python packages, netlists from xschem into build/, then the whole sign-off on signoff/*.toml
    make test     # Python packages (requirements.txt), then the project's own tests (pytest in tests/)

`make sim BENCH=tlp CORNER=tt` runs one bench at one corner while designing. A deck also runs
by hand from `benches/` after `make netlists` (`cd benches; ngspice -b tlp.sp`, typical corner,
straps at code 4; `benches/.spiceinit` holds the kit's ngspice settings); the trimmed runs come
from `python3 -m nildar.trimrun BENCH` under signoff, which sets the straps per die.
`make crossings` and `make trim-decoupling` are the longer hand runs outside CI.

## Tools the project needs

ngspice, xschem and the SKY130 kit under `PDK_ROOT` (default /opt/pdk), Python 3 with numpy and
pytest, GNU make, and `signoff`, the project's sign-off command. Only the last line of
`signoff run`, SIGNOFF PASS, is signed off; SIGNOFF OPEN means that everything failing is on the
pending list, and is not a sign-off. `.ci/run` installs what it uses, builds from source, runs
`make test` and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

`xschem/` leaf schematics, `netlist/` the top, `benches/` plain ngspice decks and their one
fixture, `nildar/` Python: measures (recovery time, phase margin), the production trim procedure
(trim.py), the trimmed-run command (trimrun.py), the crossings and the decoupling sweep;
`tests/` pytest, its cases and the planted faults (tests/faults/),
`signoff/` the locked limits (a verbatim copy), the project's configuration and the pending
list, `docs/` the review table, `notes/` sizing and design-failure notes. Generated netlists
and runs go to `build/`, which is never committed.
