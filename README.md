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
     (MIM, met3 plate on VDD)     │ nfet 80/0.15 um       │ 1200 fingers
       │                          │                       │ of 5/0.18 um
 TRIG ─┼──────────────── gate of M_f   source ── GATE ────┤ gate
       │                                         │        │
     R_fix = 10 Ru                             R_pd       │ source
       │                                       120 kohm   │
     4 Ru ── shorted by S2 when TRIM2 = VDD      │        │
     2 Ru ── shorted by S1 when TRIM1 = VDD      │        │
     1 Ru ── shorted by S0 when TRIM0 = VDD      │        │
       │                                         │        │
 VSS ──┴─────────────────────────────────────────┴────────┴────────

 R_rc = R_fix + (7 - code) x Ru, Ru = 6.25 kohm of res_high_po 0.69 um; S2..S0 nfet_01v8 10/0.15 um.
 TRIM2..TRIM0: gate-only strap inputs, each tied to VDD or VSS by a link of the integrating
 design; as drawn, code 4 (TRIM2 = VDD, TRIM1 = TRIM0 = VSS).
 tau = R_rc x C_rc = 298 ns at code 4, tt (rc_tau bench); tau_g = R_pd x C_gate, about 1 us.
```

Cells: `rc_detector`, `driver` and `clamp` are xschem schematics in `xschem/`; the top,
`netlist/nildar.spice` (ports VDD VSS TRIM2 TRIM1 TRIM0), is hand-written SPICE with the three
instances and nothing else.

## Results

Every row of the specification and of the project's own configuration, at each corner, from the
run `signoff run signoff/nildar.toml` (report build/signoff/nildar/report.json; spec/table.md and
spec/values.csv beside it). Netlist: **schematic** for every figure (no cell is drawn yet);
straps at the as-drawn code 4 (no trimmed-code run yet). Corners: tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, res/cap high), ff_hot (ff, 1.98 V, 105 C, res/cap low), and the project's
crossings ff_hot_rhigh (ff, 1.98 V, 105 C, res/cap high) and ss_cold_rlow (ss, 1.62 V, -40 C,
res/cap low). Rows with `at = { vdd = 1.98 }` run at 1.98 V at every corner.

| row | limit | unit | tt | ss_cold | ff_hot | ff_hot_rhigh | ss_cold_rlow | status |
|---|---|---|---|---|---|---|---|---|
| function_tt (TLP 1.33 A, peak rail) | <= 4.0 | V | 2.527 | - | - | - | - | met |
| tlp_peak (TLP 1.33 A) | <= 4.0 | V | 2.527 | 2.569 | 2.494 | 2.275 | 2.806 | met (schematic; extracted core not built) |
| hbm_rail (2 kV HBM, 1 us) | <= 4.0 | V | 2.694 | 2.748 | 2.656 | 2.643 | 3.546 | met at code 4 (after trim: pending) |
| ramp_false_trigger (0 to 1.98 V in 2 us) | <= 2.0 | mA | 0.00688 | 0.00740 | 0.01036 | 0.01718 | 0.00702 | met at code 4 (after trim: pending) |
| spike_recovery (1.98 V, 130 V spike) | <= 3.0 | us | 0.954 | 0.562 | 1.726 | 2.264 | 0.447 | met at code 4 |
| standby (1.8 V, 27 C) | <= 1.0 | uA | 0.00443 | - | - | - | - | met |
| loop_stability (1.33 A, 100 pF) | >= 45 | deg | 105.3 | 105.4 | 104.2 | 103.4 | 106.0 | met |
| tau_trim | <= 15 | % | - | - | - | - | - | pending: no trim bench yet |
| tau_pretrim (stretch) | printed | % | - | - | - | - | - | pending: no trim bench yet |
| model_agreement | <= 10 | % | - | - | - | - | - | pending: no model yet |
| tlp_2a (stretch, 2.0 A) | <= 4.0 | V | 2.829 | 2.837 | 2.841 | 2.605 | 3.064 | met |
| leak_hot (stretch, ff, 105 C) | <= 5.0 | uA | - | - | 0.241 | - | - | met |
| tester_step (printed: pin current 200 ns after the step) | >= 0 | uA | 20.56 | 20.67 | 20.89 | 21.09 | 20.44 | printed |
| rc_tau_code4 (printed: direct tau at code 4) | printed | ns | 298.3 | 364.5 | 239.3 | 403.5 | 216.2 | printed |
| hbm_rail_4us (stretch: 4 us window) | <= 4.0 | V | 2.694 | 2.748 | 2.656 | 2.643 | 4.035 | missed at ss_cold_rlow: pending |
| hbm_rail_decoupling, 20 pF | <= 4.0 | V | 2.759 | 2.818 | 2.732 | 2.711 | 3.573 | met |
| hbm_rail_decoupling, 10 nF | <= 4.0 | V | 2.119 | 2.193 | 2.051 | 1.997 | 2.732 | met |
| tlp_peak_decoupling, 20 pF | <= 4.0 | V | 2.530 | 2.572 | 2.497 | 2.278 | 2.811 | met |
| tlp_peak_decoupling, 10 nF | <= 4.0 | V | 2.401 | 2.454 | 2.359 | 2.167 | 2.678 | met |
| loop_stability_decoupling, 20 pF | >= 45 | deg | 105.3 | 105.4 | 104.2 | 103.4 | 106.0 | met |
| loop_stability_decoupling, 1 nF | >= 45 | deg | 102.6 | 102.4 | 100.9 | 100.0 | 103.2 | met |
| loop_stability_decoupling, 10 nF | >= 45 | deg | 80.8 | 80.5 | 77.5 | 76.3 | 81.5 | met |

Domain decoupling: the fixture's default is 100 pF. hbm and tlp were also run at 20 pF and 10 nF,
and loop at 20 pF, 1 nF and 10 nF, the range the datasheet is to state; ramp, spike and standby
were run at 100 pF only.
What is not met or not built yet stands in `signoff/pending`, which CI prints; the review of
the plan and what shows each finding handled is in `docs/review.md`; sizing and design failures
are in `notes/`.

## Commands

    make          # netlists from xschem into build/, then the whole sign-off on signoff/*.toml
    make test     # the project's own tests (pytest on nildar/)

`make sim BENCH=tlp CORNER=tt` runs one bench at one corner while designing. A deck also runs
by hand from `benches/` after `make netlists` (`cd benches; ngspice -b tlp.sp`, typical corner;
`benches/.spiceinit` holds the kit's ngspice settings).

## Tools the project needs

ngspice, xschem and the SKY130 kit under `PDK_ROOT` (default /opt/pdk), Python 3 with numpy and
pytest, GNU make, and `signoff`, the project's sign-off command. Only the last line of
`signoff run`, SIGNOFF PASS, is signed off; SIGNOFF OPEN means that everything failing is on the
pending list, and is not a sign-off. `.ci/run` installs what it uses, builds from source, runs
`make test` and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

`xschem/` leaf schematics, `netlist/` the top, `benches/` plain ngspice decks and their one
fixture, `nildar/` Python measures (recovery time, phase margin), `tests/` pytest and its cases,
`signoff/` the locked limits (a verbatim copy), the project's configuration and the pending
list, `docs/` the review table, `notes/` sizing and design-failure notes. Generated netlists
and runs go to `build/`, which is never committed.
