# Nildar

Nildar is a trimmed, latch-up-free ESD power clamp for the 1.8 V rail of a power-gated SerDes
domain, in SKY130, delivered as IP. An RC edge detector with a 3-bit strapped trim of its time
constant drives the gate of a wide nfet_01v8 clamp through a source follower; the follower has no
pfet, no inverting stage and no positive feedback, so no state can hold the clamp on (the
"Darlington" drive of *Design of a Latchup-Free ESD Power Clamp for Smart Power ICs*, section
III). A pull-down R_pd holds the clamp gate through the tail of an HBM discharge, and with M_d, a
diode from the gate back to the detector's output, lets it go on a powered rail within 3 us. The integrator's reference is the datasheet, docs/datasheet.md
(pins and straps, the link's duty, the decoupling range, placement, every row with its source,
the model, the curves).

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

 R_rc = R_fix + (7 - code) x Ru, Ru = 6.2 kohm of res_high_po 0.69 um; S2..S0 nfet_01v8 10/0.15 um.
 M_d (drain and gate on GATE, source on TRIG) conducts only while GATE stands above TRIG by its
 threshold: after a powered spike, when TRIG has fallen and R_pd alone would drain GATE slowly;
 in the HBM tail the rising rail holds TRIG up and M_d stays off (notes/spike-level.md).
 TRIM2..TRIM0: gate-only strap inputs, each tied to VDD or VSS by a link of the integrating
 design; as drawn, code 4 (TRIM2 = VDD, TRIM1 = TRIM0 = VSS).
 tau = R_rc x C_rc = 298 ns at code 4, tt (rc_tau bench, detector alone; 306 ns on the macro's TRIG);
 tau_g = R_pd x C_G(0.5 V) = 1.01 us (C_G 6.1 to 9.5 pF from GATE at 0 to 2 V, the model's block run at tt). Production trim: the tester steps the supply by 300 mV at
 code 4 and 27 C, the procedure (nildar/trim.py) fits the pin current and picks the code whose
 tau is nearest 297.4 ns, the temperature centre (notes/trim-centre.md).
```

Cells: `rc_detector`, `driver` and `clamp` are xschem schematics in `xschem/`; the top,
`netlist/nildar.spice` (ports VDD VSS TRIM2 TRIM1 TRIM0), is hand-written SPICE with the three
instances and nothing else. `driver` and `clamp` are also drawn (below, Drawn core).

## Results

Every row of the specification and of the project's own configuration, at each corner, from the
run `signoff run signoff/nildar.toml` in `.ci/run` on a clean clone of commit dccf24f (the whole
CI took 14 min on 8 cores; report build/signoff/nildar/report.json, spec/table.md and
spec/values.csv beside it), which ended SIGNOFF PASS: every row met at every corner, faults 3 of 3
caught. `signoff run signoff/nildar_core.toml` in the same CI run ended SIGNOFF PASS. The
datasheet's tables and plots come from the same run (`make datasheet` in that clone).

Netlist: **driver and clamp extracted** (Magic, C only, each of the 300 clamp fingers its own
device; layout keys in signoff/nildar.toml) **with the detector's schematic**, in every bench and
every row below. signoff's table labels these rows "on the schematic" because the detector, which
is not drawn, is a schematic in each of them. The extraction carries no wire resistance: the
drawn bus adds at most 24 mV at 1.33 A and 36 mV at 2.0 A, by hand (notes/bus-resistance.md).
Rows whose name starts with model are the Python model's (below, The model); every other figure
is a transistor figure.

Trimmed runs: each die (corner, mismatch sample) is trimmed as in production (nildar.trimrun:
tester record at code 4 and 27 C, the procedure nildar.trim, then the bench at the picked code at
the corner's temperature). hbm and ramp run at the picked code; tlp and spike at the picked code
and at code 4, the worse printed. Codes picked at nominal: tt 4, ss_cold 7, ff_hot 1,
ff_hot_rhigh 7, ss_cold_rlow 0. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res/cap
high), ff_hot (ff, 1.98 V, 105 C, res/cap low), and the project's ff_hot_rhigh (ff, 1.98 V, 105 C,
res/cap high) and ss_cold_rlow (ss, 1.62 V, -40 C, res/cap low). Rows with vdd = 1.98 run at
1.98 V at every corner. A range is the least and greatest of a row's variants or samples.

| row | limit | unit | tt | ss_cold | ff_hot | ff_hot_rhigh | ss_cold_rlow | status |
|---|---|---|---|---|---|---|---|---|
| function_tt (TLP 1.33 A, peak rail) | <= 4.0 | V | 2.459 | - | - | - | - | met |
| tlp_peak (TLP 1.33 A) | <= 4.0 | V | 2.459 | 2.549 | 2.396 | 2.262 | 2.703 | met |
| hbm_rail (2 kV HBM, 1 us, after trim) | <= 4.0 | V | 2.654 | 2.709 | 2.593 | 2.586 | 2.850 | met |
| hbm_rail_4us (the discharge drained) | <= 4.0 | V | 2.654 | 2.709 | 2.593 | 2.586 | 3.287 | met |
| ramp_false_trigger (0 to 1.98 V in 2 us, after trim) | <= 2.0 | mA | 0.0105 | 0.01088 | 0.01757 | 0.03118 | 0.01073 | met |
| spike_recovery (1.98 V, 130 V spike) | <= 3.0 | us | 0.914 | 0.563 | 1.625 | 2.076 | 0.510 | met |
| standby (1.8 V, 27 C) | <= 1.0 | uA | 0.00244 | - | - | - | - | met |
| loop_stability (1.33 A, 100 pF) | >= 45 | deg | 98.9 | 102.1 | 97.5 | 97.0 | 102.7 | met |
| tau_trim (8 mismatch samples) | <= 15 | % | 1.59-5.81 | 3.81-4.73 | 0.49-6.83 | - | - | met |
| tau_pretrim (stretch, code 4) | printed | % | 1.91 | 24.21 | 18.09 | 37.30 | 25.93 | printed |
| model_agreement (model's rail at 1.33 A against extracted) | <= 10 | % | 2.84 | 5.08 | 4.61 | 4.38 | 5.62 | met |
| tlp_2a (stretch, 2.0 A) | <= 4.0 | V | 2.755 | 2.801 | 2.734 | 2.581 | 2.957 | met |
| leak_hot (stretch, ff, 105 C) | <= 5.0 | uA | - | - | 0.2264 | - | - | met |
| trim_fit (fit against tau(4) on TRIG, 8 samples) | <= 2.0 | % | 0.08-1.15 | 0.00-0.94 | 0.02-1.80 | - | - | met |
| trim_same_draw (second pass against first, 8 samples) | <= 0.01 | % | 0 | 0 | 0 | - | - | met |
| tester_step (printed) | >= 0 | uA | 21.19 | 21.30 | 21.59 | 21.83 | 21.06 | printed |
| rc_tau_code4 (printed, detector alone, schematic) | printed | ns | 298.3 | 364.5 | 239.3 | 403.5 | 216.2 | printed |
| hbm_rail_decoupling (20 pF, 10 nF) | <= 4.0 | V | 2.12-2.68 | 2.21-2.75 | 2.03-2.62 | 2.00-2.60 | 2.29-2.87 | met |
| tlp_peak_decoupling (20 pF, 10 nF) | <= 4.0 | V | 2.34-2.46 | 2.45-2.55 | 2.28-2.40 | 2.17-2.27 | 2.59-2.71 | met |
| loop_stability_decoupling (20 pF, 1 nF, 10 nF) | >= 45 | deg | 69.0-98.9 | 77.3-102.1 | 64.7-97.5 | 63.9-97.0 | 78.2-102.7 | met |
| ramp_false_trigger_decoupling (20 pF, 10 nF) | <= 2.0 | mA | 0.0090-0.0108 | 0.0103-0.0112 | 0.0175-0.0176 | 0.0308-0.0312 | 0.0085-0.0112 | met |
| spike_recovery_decoupling (20 pF) | <= 3.0 | us | 0.898 | 0.522 | 1.610 | 2.055 | 0.465 | met |
| spike_recovery_10nf (10 nF, 350 V spike) | <= 3.0 | us | 1.043 | 0.538 | 1.863 | 2.165 | 0.669 | met |
| standby_decoupling (20 pF, 10 nF) | <= 1.0 | uA | 0.00244 | - | - | - | - | met |
| model_trim (model: worst trimmed die over res x cap, -40 to 105 C) | <= 15 | % | 11.17 | 11.20 | 11.19 | 11.19 | 11.20 | met |
| model_trim_3sigma (model: mean + 3 sigma of 20000 dies, printed) | <= 15 | % | 9.96 | 9.87 | 10.03 | 10.03 | 9.87 | printed |

### The model beside the transistors

nildar/model.py (equations in its docstring; notes/model.md) takes its parameters from block runs
that the model bench makes at each corner (nildar/blocks.py: the detector's R(code) and C on
TRIG at -40, 27 and 105 C and at the kit's res/cap sections, the follower's curve and R_pd,
GATE's capacitance, the clamp's I(V_GATE, V_D), the macro's leakage, the kit's mismatch spreads;
driver and clamp extracted). The same command runs the extracted tlp at 1.33 A. From CI's run of
dccf24f, each model figure beside its transistor figure:

| corner | code | rail at 1.33 A: model / extracted (V) | tau(4) at 27 C: model / tester on TRIG (ns) | ramp 0 to 1.98 V: model / transistors (mA) | idle current: model / transistors (uA) |
|---|---|---|---|---|---|
| tt | 4 | 2.528 / 2.459 (2.8 %) | 306.1 / 308.0 | 0.0090 / 0.0105 | 0.00244 / 0.00244 (standby, 27 C) |
| ss_cold | 7 | 2.679 / 2.549 (5.1 %) | 383.3 / 385.0 | 0.0093 / 0.0109 | - |
| ff_hot | 1 | 2.507 / 2.396 (4.6 %) | 235.4 / 237.7 | 0.0162 / 0.0176 | 0.2264 / 0.2264 (leak_hot, 105 C) |
| ff_hot_rhigh | 7 | 2.361 / 2.262 (4.4 %) | 395.1 / 397.1 | 0.0254 / 0.0312 | - |
| ss_cold_rlow | 0 | 2.855 / 2.703 (5.6 %) | 228.6 / 230.4 | 0.0085 / 0.0107 | - |

The model's rail is at the macro's ports, as the C-only extraction is; with the drawn bus
(17.7 mohm by hand) the die's rail reads 24 mV more. The model reads the rail high at every
corner: the pulse's edge leaves GATE above what the current needs and the follower off, which the
model's steady equation leaves out (notes/model.md). The model's idle current at 27 and 105 C is
its fit through its own block runs; it is the transistors' figure there by construction, and its
use is between the block runs' temperatures (within 1.4 % at 0 and 70 C, tt). Trim view (G2): the
worst trimmed die is res x cap 1.231 of nominal, 105 C, code 6, fit -2 %, +3 sigma of the chain's
segment mismatch (0.84 % a segment, measured): 11.17 % at tt, against the transistors' tau_trim of
6.83 % over their 24 samples; before trim 35.5 %. With M_d the on-time after an edge that holds the
rail at 2.5 V depends on the code: 1.21 us at code 0, 0.99 us at code 4, 0.80 us at code 7 (model,
tt; M_d takes GATE down with TRIG).

Planted faults (`signoff run`, faults 3 of 3 caught in nildar, 1 of 1 in nildar_core): trim
segment weights swapped (tests/faults/trim_weights_swapped.patch) fails tau_trim, and the same
patch fails model_trim (31.3 % at tt by hand, in a patched copy); R_pd ten times
too large in the schematic and the drawn segments (tests/faults/rpd_decimal.patch) fails
spike_recovery; one clamp finger's source off the VSS strap (tests/faults/finger_source_open.patch)
fails lvs in nildar_core.

Outside CI (make targets, results in notes/): `make crossings` (ff, 105 C, 1.62 V; ss, -40 C,
res low with cap high; ff, 105 C, res high with cap low: all met, driver and clamp extracted,
notes/crossings.md) and `make trim-decoupling` (the production trim holds its 2% up to 300 pF of
domain decoupling with the tester's stated supply tail, and refuses the trace above it, at five
corners, extracted: notes/trim-procedure.md). Rows above 300 pF take the code that the same die
gets at 300 pF. Recovery still grows with the spike's size at ff_hot_rhigh: with M_d it holds
the 3 us up to about 3.7 A (425 V behind 50 ohm), by hand runs (notes/spike-level.md, three
recorded attempts; pending: spike_level).

`signoff run --release` on each configuration, in the same clone after CI's run (dccf24f), ended:

    SIGNOFF PASS nildar: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS nildar_core: 5 passed; not applicable: lock, lef, rebuilt, goals

The lock is not applicable there because the clone has no locked copy beside it; `signoff lock`
in the project's tree gives LOCK PASS. The project's own open items stay on signoff/pending:
spike_level (above) and crossings (a 'tool:' row; `make crossings` stands in).

## Drawn core

`driver` and `clamp` are drawn by one Magic Tcl script, `layout/draw.tcl` (`make layout`): the
clamp as one row of 300 fingers sharing source and drain strips, met1 on every strip, met2 straps
to a VSS bar and a via stack to a met3 VDD plate and bar, a p+ ring on VSS inside an n-well ring
on VDD; the driver (M_f, M_d and R_pd) beside it in its own p+ ring. The detector is not drawn.

![drawn core: clamp (left, 158 x 35 um) and driver (right)](docs/core.png)

docs/core.png: the clamp and the driver as drawn, from build/layout/ by `make layout-png`
(layout/plot.py, KLayout with the kit's colours).

signoff/nildar_core.toml (kind analog, the three locked corners) holds them to zero DRC errors
(KLayout on one thread and Magic's full rules), an LVS match (Magic and Netgen), and one row on
the drawn core alone: peak rail at 1.33 A TLP, detector's schematic at code 4
(benches/tlp.sp as a plain deck), extracted: 2.459 V at tt, 2.505 V at ss_cold, 2.396 V at ff_hot (CI's `signoff run
signoff/nildar_core.toml` of commit dccf24f, SIGNOFF PASS). Its planted fault, one clamp finger's source left off the VSS strap
(tests/faults/finger_source_open.patch), fails lvs. Areas: clamp 5474 um2, driver 1772 um2.
The bus resistance, which the C-only extraction leaves out, is counted by hand in
notes/bus-resistance.md: VDD 5.2 mohm and VSS 12.5 mohm from the pins (the bars' met4, 140 um
long, to be strapped along their length) to every finger, against 50 mohm each.

## Commands

    make          # Python packages, netlists from xschem and the layout into build/, then the whole sign-off on signoff/*.toml
    make test     # Python packages (requirements.txt), then the project's own tests (pytest in tests/)

`make datasheet` writes docs/datasheet.md and its plots from the last whole sign-off run in
build/signoff/ (after `make`, or in CI's clone), with a few more TLP points of its own; RUN="..."
names that run in every figure. The datasheet is generated (nildar/datasheet.py from
docs/datasheet.in.md, nildar/plots.py): edit the template, not the output.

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
picture only) and the SKY130 kit under `PDK_ROOT` (default /opt/pdk), Python 3 with numpy,
pytest and matplotlib (the datasheet's plots), GNU make, and `signoff`, the project's sign-off command. Only the last line of
`signoff run`, SIGNOFF PASS, is signed off; SIGNOFF OPEN means that everything failing is on the
pending list, and is not a sign-off. `.ci/run` installs what it uses, builds from source, runs
`make layout`, `make test` and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

`xschem/` leaf schematics, `netlist/` the top, `layout/` the Magic Tcl script of the drawn core
and its picture's script, `benches/` plain ngspice decks and their one fixture, `nildar/` Python: measures (recovery time, phase margin), the production trim procedure
(trim.py), the trimmed-run command (trimrun.py), the model (model.py) and its block runs
(blocks.py), the datasheet's generator (datasheet.py) and plots (plots.py), the crossings and
the decoupling sweep;
`tests/` pytest, its cases and the planted faults (tests/faults/),
`signoff/` the locked limits (a verbatim copy), the project's configuration and the pending
list, `docs/` the datasheet (generated, with its template and plots), the review table and the picture of the drawn core, `notes/` sizing and design-failure notes. Generated netlists
and runs go to `build/`, which is never committed.
