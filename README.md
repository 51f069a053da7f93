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
 tau = R_rc x C_rc = 298 ns at code 4, tt (rc_tau bench, detector alone; 306 ns on the macro's TRIG);
 tau_g = R_pd x C_gate, about 1.1 us (C_gate about 8 pF, an estimate). Production trim: the tester steps the supply by 300 mV at
 code 4 and 27 C, the procedure (nildar/trim.py) fits the pin current and picks the code whose
 tau is nearest 297.4 ns, the temperature centre (notes/trim-centre.md).
```

Cells: `rc_detector`, `driver` and `clamp` are xschem schematics in `xschem/`; the top,
`netlist/nildar.spice` (ports VDD VSS TRIM2 TRIM1 TRIM0), is hand-written SPICE with the three
instances and nothing else. `driver` and `clamp` are also drawn (below, Drawn core).

## Results

Every row of the specification and of the project's own configuration, at each corner, from the
run `signoff run signoff/nildar.toml` in `.ci/run` on a clean clone of commit 46d5587 (the whole
CI took 10 min on 8 cores; report build/signoff/nildar/report.json, spec/table.md and
spec/values.csv beside it), which ended SIGNOFF OPEN: everything failing is on
`signoff/pending`. `signoff run signoff/nildar_core.toml` in the same CI run ended SIGNOFF PASS.

Netlist: **driver and clamp extracted** (Magic, C only, each of the 300 clamp fingers its own
device; layout keys in signoff/nildar.toml) **with the detector's schematic**, in every bench and
every row below. signoff's table labels these rows "on the schematic" because the detector, which
is not drawn, is a schematic in each of them. The extraction carries no wire resistance: the
drawn bus adds at most 24 mV at 1.33 A and 36 mV at 2.0 A, by hand (notes/bus-resistance.md). No
figure here comes from a model; model_agreement has no model yet.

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
| function_tt (TLP 1.33 A, peak rail) | <= 4.0 | V | 2.451 | - | - | - | - | met |
| tlp_peak (TLP 1.33 A) | <= 4.0 | V | 2.451 | 2.541 | 2.389 | 2.256 | 2.693 | met |
| hbm_rail (2 kV HBM, 1 us, after trim) | <= 4.0 | V | 2.644 | 2.700 | 2.583 | 2.578 | 2.839 | met |
| hbm_rail_4us (the discharge drained) | <= 4.0 | V | 2.644 | 2.700 | 2.583 | 2.578 | 3.277 | met |
| ramp_false_trigger (0 to 1.98 V in 2 us, after trim) | <= 2.0 | mA | 0.01046 | 0.01084 | 0.01756 | 0.03116 | 0.01069 | met |
| spike_recovery (1.98 V, 130 V spike) | <= 3.0 | us | 1.057 | 0.593 | 1.938 | 2.565 | 0.473 | met |
| standby (1.8 V, 27 C) | <= 1.0 | uA | 0.00244 | - | - | - | - | met |
| loop_stability (1.33 A, 100 pF) | >= 45 | deg | 98.9 | 102.1 | 97.6 | 97.0 | 102.7 | met |
| tau_trim (8 mismatch samples) | <= 15 | % | 0.92-1.57 | 4.41-5.32 | 0.02-6.26 | - | - | met |
| tau_pretrim (stretch, code 4) | printed | % | 1.23 | 23.45 | 18.61 | 36.73 | 26.52 | printed |
| model_agreement | <= 10 | % | - | - | - | - | - | pending: no model yet |
| tlp_2a (stretch, 2.0 A) | <= 4.0 | V | 2.747 | 2.793 | 2.725 | 2.575 | 2.947 | met |
| leak_hot (stretch, ff, 105 C) | <= 5.0 | uA | - | - | 0.2265 | - | - | met |
| trim_fit (fit against tau(4) on TRIG, 8 samples) | <= 2.0 | % | 0.02-1.04 | 0.06-0.81 | 0.16-1.66 | - | - | met |
| trim_same_draw (second pass against first, 8 samples) | <= 0.01 | % | 0 | 0 | 0 | - | - | met |
| tester_step (printed) | >= 0 | uA | 21.21 | 21.32 | 21.60 | 21.84 | 21.08 | printed |
| rc_tau_code4 (printed, detector alone, schematic) | printed | ns | 298.3 | 364.5 | 239.3 | 403.5 | 216.2 | printed |
| hbm_rail_decoupling (20 pF, 10 nF) | <= 4.0 | V | 2.11-2.68 | 2.20-2.74 | 2.02-2.61 | 1.99-2.60 | 2.28-2.86 | met |
| tlp_peak_decoupling (20 pF, 10 nF) | <= 4.0 | V | 2.33-2.46 | 2.44-2.55 | 2.27-2.39 | 2.16-2.26 | 2.58-2.70 | met |
| loop_stability_decoupling (20 pF, 1 nF, 10 nF) | >= 45 | deg | 68.5-98.9 | 76.8-102.1 | 64.2-97.5 | 63.5-97.0 | 77.7-102.7 | met |
| ramp_false_trigger_decoupling (20 pF, 10 nF) | <= 2.0 | mA | 0.0090-0.0107 | 0.0104-0.0112 | 0.0175-0.0176 | 0.0308-0.0312 | 0.0085-0.0112 | met |
| spike_recovery_decoupling (20 pF) | <= 3.0 | us | 1.032 | 0.563 | 1.921 | 2.535 | 0.451 | met |
| spike_recovery_10nf (10 nF, 350 V spike) | <= 3.0 | us | 1.258 | 0.595 | 2.302 | 2.758 | 0.737 | met |
| standby_decoupling (20 pF, 10 nF) | <= 1.0 | uA | 0.00244 | - | - | - | - | met |

Planted faults (`signoff run`, faults 2 of 2 caught in nildar, 1 of 1 in nildar_core): trim
segment weights swapped (tests/faults/trim_weights_swapped.patch) fails tau_trim; R_pd ten times
too large in the schematic and the drawn segments (tests/faults/rpd_decimal.patch) fails
spike_recovery; one clamp finger's source off the VSS strap (tests/faults/finger_source_open.patch)
fails lvs in nildar_core.

Outside CI (make targets, results in notes/): `make crossings` (ff, 105 C, 1.62 V; ss, -40 C,
res low with cap high; ff, 105 C, res high with cap low: all met, driver and clamp extracted,
notes/crossings.md) and `make trim-decoupling` (the production trim holds its 2% up to 300 pF of
domain decoupling with the tester's stated supply tail, and refuses the trace above it, at five
corners, extracted: notes/trim-procedure.md). Rows above 300 pF take the code that the same die
gets at 300 pF. Recovery grows with the spike's
size at ff_hot_rhigh (notes/spike-level.md; pending: spike_level).

## Drawn core

`driver` and `clamp` are drawn by one Magic Tcl script, `layout/draw.tcl` (`make layout`): the
clamp as one row of 300 fingers sharing source and drain strips, met1 on every strip, met2 straps
to a VSS bar and a via stack to a met3 VDD plate and bar, a p+ ring on VSS inside an n-well ring
on VDD; the driver beside it in its own p+ ring. The detector is not drawn.

![drawn core: clamp (left, 158 x 35 um) and driver (right)](docs/core.png)

docs/core.png: the clamp and the driver as drawn, from build/layout/ by `make layout-png`
(layout/plot.py, KLayout with the kit's colours).

signoff/nildar_core.toml (kind analog, the three locked corners) holds them to zero DRC errors
(KLayout on one thread and Magic's full rules), an LVS match (Magic and Netgen), and one row on
the drawn core alone: peak rail at 1.33 A TLP, detector's schematic at code 4
(benches/tlp.sp as a plain deck): 2.451 V at tt, 2.497 V at ss_cold, 2.389 V at ff_hot,
extracted (`signoff run signoff/nildar_core.toml` on commit bdc3f87, SIGNOFF PASS; the CI run
above read the same with the near-copy deck it had then). Its planted fault, one clamp finger's source left off the VSS strap
(tests/faults/finger_source_open.patch), fails lvs. Areas: clamp 5474 um2, driver 1772 um2.
The bus resistance, which the C-only extraction leaves out, is counted by hand in
notes/bus-resistance.md: VDD 5.2 mohm and VSS 12.5 mohm from the pins (the bars' met4, 140 um
long, to be strapped along their length) to every finger, against 50 mohm each.

## Commands

    make          # Python packages, netlists from xschem and the layout into build/, then the whole sign-off on signoff/*.toml
    make test     # Python packages (requirements.txt), then the project's own tests (pytest in tests/)

`make sim BENCH=tlp CORNER=tt` runs one bench at one corner while designing. A deck also runs
by hand from `benches/` after `make netlists` (`cd benches; ngspice -b tlp.sp`, typical corner,
straps at code 4, every cell its schematic; `benches/.spiceinit` holds the kit's ngspice
settings); the trimmed runs come from `python3 -m nildar.trimrun BENCH` under signoff, which sets
the straps per die and gives the drawn cells' extracted netlists. `make layout` draws the core,
`make extracted` writes its extracted netlists to build/extracted/, `make layout-png` remakes
docs/core.png. `make crossings` and `make trim-decoupling` are the longer hand runs outside CI,
on the extracted driver and clamp.

## Tools the project needs

ngspice, xschem, Magic, Netgen, KLayout (with its Python module in `$PYTHON_EXE`, for the
picture only) and the SKY130 kit under `PDK_ROOT` (default /opt/pdk), Python 3 with numpy and
pytest, GNU make, and `signoff`, the project's sign-off command. Only the last line of
`signoff run`, SIGNOFF PASS, is signed off; SIGNOFF OPEN means that everything failing is on the
pending list, and is not a sign-off. `.ci/run` installs what it uses, builds from source, runs
`make layout`, `make test` and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

`xschem/` leaf schematics, `netlist/` the top, `layout/` the Magic Tcl script of the drawn core
and its picture's script, `benches/` plain ngspice decks and their one fixture, `nildar/` Python: measures (recovery time, phase margin), the production trim procedure
(trim.py), the trimmed-run command (trimrun.py), the crossings and the decoupling sweep;
`tests/` pytest, its cases and the planted faults (tests/faults/),
`signoff/` the locked limits (a verbatim copy), the project's configuration and the pending
list, `docs/` the review table and the picture of the drawn core, `notes/` sizing and design-failure notes. Generated netlists
and runs go to `build/`, which is never committed.
