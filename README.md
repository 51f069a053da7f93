# Nildar

Nildar is a trimmed, latch-up-free ESD power clamp for the 1.8 V rail of a power-gated SerDes
domain, in SKY130, delivered as IP. It sits between the domain's VDD and VSS and carries the
current of an ESD event on that rail while the rail stays at or below 4.0 V. The integrator's
reference is the datasheet, doc/datasheet.md, which gives the pins and straps, the link's duty,
the decoupling range, placement, every row with its source, the model and the curves.

## Design

An RC edge detector drives the gate of a wide nfet_01v8 clamp through a source follower. A fast
edge on the rail lifts the detector's output (TRIG) and the follower copies it onto the clamp's
gate (GATE). A legal power-up lifts TRIG by a few tenths of a volt only, so the clamp stays off.

The follower has no pfet, no inverting stage and no positive feedback, so no state can hold the
clamp on. This is the "Darlington" drive of *Design of a Latchup-Free ESD Power Clamp for Smart
Power ICs*, section III. A pull-down R_pd holds the clamp gate through the tail of an HBM
discharge. M_d, a diode from GATE back to TRIG, conducts only while GATE stands above TRIG by its
threshold. After a powered spike TRIG has fallen and R_pd alone would drain GATE slowly, so M_d
takes GATE down with TRIG and the clamp lets go within 3 us. In the HBM tail the rising rail holds
TRIG up and M_d stays off (notes/spike-level.md).

The detector's time constant is trimmed per die by a 3-bit strap code on TRIM2 to TRIM0.
R_rc = R_fix + (7 - code) x Ru, with Ru = 6.2 kohm of res_high_po 0.69 um. The time constant
tau = R_rc x C_rc is 298 ns at code 4 and tt on the detector alone (rc_tau bench) and 306 ns on
the macro's TRIG. The gate's hold time tau_g = R_pd x C_G(0.5 V) is 1.01 us, with C_G from 6.1 to
9.5 pF as GATE goes from 0 to 2 V (the model's block run at tt).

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

The switches S2 to S0 are nfet_01v8 10/0.15 um. M_d has its drain and gate on GATE and its
source on TRIG.

| cell | view | contents |
|---|---|---|
| `rc_detector` | xschem schematic in `xschem/` | C_rc, the trimmed R_rc chain and its switches (not drawn) |
| `driver` | xschem schematic, drawn | M_f, M_d and R_pd |
| `clamp` | xschem schematic, drawn | M_c, 300 fingers |
| `nildar` | hand-written SPICE, `netlist/nildar.spice` | the three instances and nothing else |

## Ports

| port | type | function |
|---|---|---|
| VDD | supply | the domain's 1.8 V rail |
| VSS | ground | the domain's ground |
| TRIM2, TRIM1, TRIM0 | strap inputs, gate only | tied to VDD (segment shorted) or VSS by a link of the integrating design |

As drawn, the straps are at code 4 (TRIM2 = VDD, TRIM1 = TRIM0 = VSS).

## Production trim

The wafer tester steps the supply by 300 mV at code 4 and 27 C. The procedure (nildar/trim.py)
fits the pin current and picks the code whose tau is nearest 297.4 ns, the temperature centre
(notes/trim-centre.md). It refuses a trace that it cannot fit within its 2 % budget, and the
decoupling on the rail during the step must be at most 300 pF (below, Special cases).

## Macro

The macro's size and each cell's size go here, and the macro is being drawn.

## Results

Every row of the specification and of the project's own configuration is given below at each
corner. The figures come from the run `signoff run signoff/nildar.toml` in `.ci/run` on a clean
clone of commit dccf24f. The whole CI took 14 min on 8 cores, and its report is
build/signoff/nildar/report.json, with spec/table.md and spec/values.csv beside it. The run ended
SIGNOFF PASS, with every row met at every corner and 3 of 3 faults caught. `signoff run
signoff/nildar_core.toml` in the same CI run ended SIGNOFF PASS. The datasheet's tables and plots
come from the same run (`make datasheet` in that clone).

Every bench and every row uses the extracted driver and clamp (Magic, capacitance only, each of
the 300 clamp fingers its own device, layout keys in signoff/nildar.toml) with the detector's
schematic. signoff's table labels these rows "on the schematic" because the detector, which is
not drawn, is a schematic in each of them. The extraction carries no wire resistance. The drawn
bus adds at most 24 mV at 1.33 A and 36 mV at 2.0 A, by hand (notes/bus-resistance.md). Rows
whose name starts with model are the Python model's, and every other figure is a transistor
figure.

Each die (a corner and a mismatch sample) is trimmed as in production by nildar.trimrun. The
tester record is taken at code 4 and 27 C, the procedure nildar.trim picks the code, and the bench
then runs at the picked code at the corner's temperature. hbm and ramp run at the picked code.
tlp and spike run at the picked code and at code 4, and the worse is printed. A range is the least
and greatest of a row's variants or samples. Rows with vdd = 1.98 run at 1.98 V at every corner.

| corner | process | supply | temperature | res and cap | code picked at nominal |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal | 4 |
| ss_cold | ss | 1.62 V | -40 C | high | 7 |
| ff_hot | ff | 1.98 V | 105 C | low | 1 |
| ff_hot_rhigh (the project's) | ff | 1.98 V | 105 C | high | 7 |
| ss_cold_rlow (the project's) | ss | 1.62 V | -40 C | low | 0 |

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

nildar/model.py (equations in the docstring of its Model class, and notes/model.md) takes its
parameters from block runs that the model bench makes at each corner with the driver and clamp
extracted (nildar/blocks.py). These give the detector's R(code) and C on TRIG at -40, 27 and
105 C and at the kit's res/cap sections, the follower's curve and R_pd, GATE's capacitance, the
clamp's I(V_GATE, V_D), the macro's leakage and the kit's mismatch spreads. The same command runs
the extracted tlp at 1.33 A. The table gives each model figure beside its transistor figure from
CI's run of dccf24f.

| corner | code | rail at 1.33 A: model / extracted (V) | tau(4) at 27 C: model / tester on TRIG (ns) | ramp 0 to 1.98 V: model / transistors (mA) | idle current: model / transistors (uA) |
|---|---|---|---|---|---|
| tt | 4 | 2.528 / 2.459 (2.8 %) | 306.1 / 308.0 | 0.0090 / 0.0105 | 0.00244 / 0.00244 (standby, 27 C) |
| ss_cold | 7 | 2.679 / 2.549 (5.1 %) | 383.3 / 385.0 | 0.0093 / 0.0109 | - |
| ff_hot | 1 | 2.507 / 2.396 (4.6 %) | 235.4 / 237.7 | 0.0162 / 0.0176 | 0.2264 / 0.2264 (leak_hot, 105 C) |
| ff_hot_rhigh | 7 | 2.361 / 2.262 (4.4 %) | 395.1 / 397.1 | 0.0254 / 0.0312 | - |
| ss_cold_rlow | 0 | 2.855 / 2.703 (5.6 %) | 228.6 / 230.4 | 0.0085 / 0.0107 | - |

The model's rail is at the macro's ports, as the capacitance-only extraction is. With the drawn
bus (17.7 mohm by hand) the die's rail reads 24 mV more. The model reads the rail high at every
corner, because the pulse's edge leaves GATE above what the current needs and the follower off,
which the model's steady equation leaves out (notes/model.md).

The model's idle current at 27 and 105 C is its fit through its own block runs, so it equals the
transistors' figure there by construction. Its use is between the block runs' temperatures, where
it is within 1.4 % at 0 and 70 C (tt).

The model's view of the trim finds the worst trimmed die at res x cap 1.231 of nominal, 105 C and
code 6, with a fit error of -2 % and +3 sigma of the chain's segment mismatch (0.84 % a segment,
measured). That die is 11.17 % off at tt, against the transistors' tau_trim of 6.83 % over their
24 samples, and 35.5 % before trim. With M_d the on-time after an edge that holds the rail at
2.5 V depends on the code. It is 1.21 us at code 0, 0.99 us at code 4 and 0.80 us at code 7
(model, tt), because M_d takes GATE down with TRIG.

### Planted faults

`signoff run` caught 3 of 3 faults in nildar and 1 of 1 in nildar_core.

| fault | patch | fails |
|---|---|---|
| trim segment weights swapped | tests/faults/trim_weights_swapped.patch | tau_trim, and model_trim (31.3 % at tt, by hand in a patched copy) |
| R_pd ten times too large in the schematic and the drawn segments | tests/faults/rpd_decimal.patch | spike_recovery |
| one clamp finger's source off the VSS strap | tests/faults/finger_source_open.patch | lvs in nildar_core |

### Release verdicts

`signoff run --release` on each configuration, in the same clone after CI's run (dccf24f), ended:

    SIGNOFF PASS nildar: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS nildar_core: 5 passed; not applicable: lock, lef, rebuilt, goals

The lock is not applicable there because the clone has no locked copy beside it. `signoff lock`
in the project's tree gives LOCK PASS. The project's own open items stay on signoff/pending. These
are spike_level (below) and crossings, a 'tool:' row for which `make crossings` stands in.

### Special cases

Two longer runs are outside CI, with the driver and clamp extracted and their results in notes/.
`make crossings` runs ff at 105 C and 1.62 V, ss at -40 C with res low and cap high, and ff at
105 C with res high and cap low. Every row was met there (notes/crossings.md). `make
trim-decoupling` shows that the production trim holds its 2 % up to 300 pF of domain decoupling
with the tester's stated supply tail, and refuses the trace above it, at five corners
(notes/trim-procedure.md). Rows above 300 pF take the code that the same die gets at 300 pF.

Recovery still grows with the spike's size at ff_hot_rhigh. With M_d it holds the 3 us up to
about 3.7 A (425 V behind 50 ohm), in hand runs (notes/spike-level.md, three recorded attempts).
This is the pending row spike_level.

## Drawn core

`driver` and `clamp` are drawn by one Magic Tcl script, `layout/draw.tcl` (`make layout`). The
clamp is one row of 300 fingers sharing source and drain strips, with met1 on every strip, met2
straps to a VSS bar, and a via stack to a met3 VDD plate and bar. A p+ ring on VSS lies inside an
n-well ring on VDD. The driver (M_f, M_d and R_pd) is placed beside it in its own p+ ring. The
detector is not drawn.

![drawn core: clamp (left, 158 x 35 um) and driver (right)](doc/core.png)

doc/core.png shows the clamp and the driver as drawn, from build/layout/ by `make layout-png`
(layout/plot.py, KLayout with the kit's colours). The areas are 5474 um2 for the clamp and
1772 um2 for the driver.

signoff/nildar_core.toml (kind analog, the three locked corners) holds the drawn core to zero DRC
errors (KLayout on one thread and Magic's full rules) and an LVS match (Magic and Netgen). Its one
row is on the drawn core alone. It is the peak rail at a 1.33 A TLP with the detector's schematic
at code 4 (benches/tlp.sp as a plain deck), extracted, and reads 2.459 V at tt, 2.505 V at ss_cold
and 2.396 V at ff_hot (CI's `signoff run signoff/nildar_core.toml` of commit dccf24f, SIGNOFF
PASS). Its planted fault, one clamp finger's source left off the VSS strap
(tests/faults/finger_source_open.patch), fails lvs.

The bus resistance, which the capacitance-only extraction leaves out, is counted by hand in
notes/bus-resistance.md. From the pins to every finger it is 5.2 mohm on VDD and 12.5 mohm on
VSS, against a budget of 50 mohm each. The bars are met4, 140 um long, and must be strapped along
their length.

## Reverse stress

The macro's figures under reverse stress go here, and the reverse path is being drawn.

## Commands

    make          # Python packages, netlists from xschem and the layout into build/, then the whole sign-off on signoff/*.toml
    make test     # Python packages (requirements.txt), then the project's own tests (pytest in tests/)

| target | what it does |
|---|---|
| `make sim BENCH=tlp CORNER=tt` | one bench at one corner, while designing |
| `make layout` | draws the core into build/layout/ |
| `make extracted` | writes the core's extracted netlists to build/extracted/ |
| `make layout-png` | remakes doc/core.png |
| `make datasheet` | writes doc/datasheet.md and its plots from the last whole sign-off run in build/signoff/ |
| `make crossings` | the crossings, a longer hand run outside CI (notes/crossings.md) |
| `make trim-decoupling` | the trim over the decoupling range, a longer hand run outside CI (notes/trim-procedure.md) |

`make datasheet` works after `make` or in CI's clone, and adds a few TLP points of its own. RUN="..."
names the run in every figure. The datasheet is generated by nildar/datasheet.py from
doc/datasheet.in.md, with plots by nildar/plots.py, so the template is edited and not the output.

A deck also runs by hand from `benches/` after `make netlists` (`cd benches; ngspice -b tlp.sp`),
at the typical corner with the straps at code 4 and every cell its schematic. `benches/.spiceinit`
holds the kit's ngspice settings. The trimmed runs come from `python3 -m nildar.trimrun BENCH`
under signoff, which sets the straps for each die and gives the drawn cells' extracted netlists.

## Tools the project needs

The project needs ngspice, xschem, Magic, Netgen, KLayout (with its Python module in
`$PYTHON_EXE`, for the picture only), the SKY130 kit under `PDK_ROOT` (default /opt/pdk),
Python 3 with numpy, pytest and matplotlib, GNU make, and `signoff`, the project's sign-off
command. Only the last line of `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means
that everything failing is on the pending list, and it is not a sign-off. `.ci/run` installs what
it uses, builds from source, runs `make layout`, `make test` and `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the leaf schematics |
| `netlist/` | the top cell |
| `layout/` | the Magic Tcl script of the drawn core and the script of its picture |
| `benches/` | plain ngspice decks and their fixture |
| `nildar/` | Python: the measures (recovery time, phase margin), the production trim (trim.py), the trimmed runs (trimrun.py), the model (model.py) and its block runs (blocks.py), the datasheet's generator (datasheet.py) and plots (plots.py), the crossings and the decoupling sweep |
| `tests/` | pytest, its cases and the planted faults (tests/faults/) |
| `signoff/` | the locked limits (a verbatim copy), the project's configurations and the pending list |
| `doc/` | the datasheet (generated, with its template and plots), the design review table (design_review.rst) and the picture of the drawn core |
| `notes/` | sizing and design-failure notes |

Generated netlists and runs go to `build/`, which is never committed.
