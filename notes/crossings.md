# Crossings: corners that the sign-off can't express

The sign-off's sky130 corners pair res and cap (both high or both low), and a corner's params
can't move a kit parameter. `nildar/crossings.py` writes each crossing's models as the kit's own
sections do (sky130.lib.spice, sections ll/hh/hl/lh): continuous/parameters_fet_P,
parameters_res_R, parameters_cap_C, the continuous models, corners/P and its
specialized_cells, rescap/res_R__cap_C (the kit has all four res/cap pairs, res_low__cap_high
among them), then `.option seed=1`, `.temp T`, `.param vdd=V`, as the sign-off's header does.
Every bench goes through nildar.trimrun: the tester at code 4 and 27 C, the trim procedure,
then the bench at the crossing at the picked code (tlp and spike also at code 4, the worse
counts).

| crossing | process, T, supply | res, cap | why |
|---|---|---|---|
| ff_hot_lowvdd | ff, 105 C, 1.62 V | low, low | the locked fast corner at the low supply: leaky, hot clamp; least drive |
| ss_cold_rlow_chigh | ss, -40 C, 1.62 V | low, high | slow and cold; short R_pd (tau_g) against a long C_rc: the HBM tail |
| ff_hot_rhigh_clow | ff, 105 C, 1.98 V | high, low | fast and hot; long R_pd against a short C_rc: the powered recovery |

Command: `make crossings` (`make netlists`, `make extracted`, then `python3 -m nildar.crossings`;
one crossing: `--only NAME`). Every cell is its extracted netlist (build/extracted/, `signoff
extract signoff/nildar_core.toml`), as in the sign-off. About 3 min, one ngspice at a time; runs in build/crossings/NAME/, the table
in build/crossings/table.md, every figure of every run in build/crossings/results.json.
It exits 1 when a run fails or a figure misses its limit.

## Figures
Driver and clamp extracted (C only; clamp 300 fingers of 20/0.18 um), detector schematic, R_pd of
res_high_po 0.35 um at L = 140 um, run `make crossings` (real 3 min 15 s):

| crossing | bench | figure | value | limit | budget | status | code | tau4_fit_ns | tau4_recheck_ns |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_lowvdd | trim | tau_err_pct | 6.273 % | <= 15 % | - | met | 0 | 233.5 | 236 |
| ff_hot_lowvdd | tlp | rail_peak_v | 2.389 V | <= 4 V | - | met | 0 | 233.5 | 236 |
| ff_hot_lowvdd | spike | recovery_us | 1.938 us | <= 3 us | 2.7 us | met | 0 | 233.5 | 236 |
| ff_hot_lowvdd | standby | idd_ua | 0.1782 uA | printed | - | printed | 4 | - | - |
| ss_cold_rlow_chigh | trim | tau_err_pct | 0.1067 % | <= 15 % | - | met | 3 | 284.7 | 287.9 |
| ss_cold_rlow_chigh | hbm | rail_max_v | 3.231 V | <= 4 V | 3.5 V | met | 3 | 284.7 | 287.9 |
| ff_hot_rhigh_clow | trim | tau_err_pct | 0.1818 % | <= 15 % | - | met | 5 | 311.5 | 313.8 |
| ff_hot_rhigh_clow | spike | recovery_us | 2.56 us | <= 3 us | 2.7 us | met | 5 | 311.5 | 313.8 |

hbm is observed for 4 us; spike runs at 1.98 V at every crossing (its row's supply); standby is the
plain deck at the as-drawn code 4. Beside these (same run, results.json): tlp at ff_hot_lowvdd
2.331 V at code 0 and 2.389 V at code 4; spike 1.938 / 1.938 us there and 2.560 / 2.552 us at
ff_hot_rhigh_clow (trimmed / code 4); the strapped code 4 would miss its tau by 18.6 %, 7.3 % and
8.4 % (tau_pretrim_err_pct).

The run before the layout, every cell schematic (clamp as 1200 fingers of 5 um with estimated
gate wire loads): tau_err 6.044, 0.2742 and 0.03933 %; tlp 2.444 V; spike 1.996 and 2.638 us;
hbm 3.286 V; standby 0.1939 uA, all met. The composed ff header gave the sign-off's ff_hot
figures to the printed digits then (tlp 2.4441 V, spike 1.9957 us): it gives the sign-off's models.

## With M_d
`make crossings` on the design with M_d (commit dccf24f's cells: driver with M_d and clamp
extracted, detector schematic; the spike bench integrating with Gear), all 8 runs met:
ff_hot_lowvdd tau_err 0.7265 % (code 1), tlp 2.396 V, spike 1.625 us, standby 0.1782 uA;
ss_cold_rlow_chigh tau_err 6.746 % (code 4), hbm over 4 us 3.24 V; ff_hot_rhigh_clow tau_err
0.8148 % (code 5), spike 2.061 us (2.560 us without M_d).

## With the detector drawn
`make crossings` on the macro drawn whole (commit 4ae69d2's cells, every cell extracted; real
3 min 36 s), all 8 runs met:

| crossing | bench | figure | value | limit | budget | status | code | tau4_fit_ns | tau4_recheck_ns |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_lowvdd | trim | tau_err_pct | 5.713 % | <= 15 % | - | met | 1 | 247 | 249.3 |
| ff_hot_lowvdd | tlp | rail_peak_v | 2.382 V | <= 4 V | - | met | 1 | 247 | 249.3 |
| ff_hot_lowvdd | spike | recovery_us | 1.627 us | <= 3 us | 2.7 us | met | 1 | 247 | 249.3 |
| ff_hot_lowvdd | standby | idd_ua | 0.1782 uA | printed | - | printed | 4 | - | - |
| ss_cold_rlow_chigh | trim | tau_err_pct | 3.094 % | <= 15 % | - | met | 4 | 298 | 301 |
| ss_cold_rlow_chigh | hbm | rail_max_v | 3.236 V | <= 4 V | 3.5 V | met | 4 | 298 | 301 |
| ff_hot_rhigh_clow | trim | tau_err_pct | 5.753 % | <= 15 % | - | met | 5 | 329.4 | 331.5 |
| ff_hot_rhigh_clow | spike | recovery_us | 2.065 us | <= 3 us | 2.7 us | met | 5 | 329.4 | 331.5 |

The extracted detector reads tau about 5 % above its schematic (notes/detector-layout.md), so the
codes move by up to one step against the run with M_d above.

## Failures
- First run of `make crossings`, with the tester recording a single step: the trim procedure
  refused every crossing (tau4 uncertain by 3.4 % to 5.1 %, budget 2 %), so no trimmed figure.
  Cause: one step's channel noise. Fix: the tester deck now records the mean of 256 steps
  (n_avg in benches/tester.sp); the table above is the run after it.
- None of the runs above missed a limit; the spike at ff_hot_rhigh_clow (2.560 us extracted,
  2.638 us on the earlier schematic) is inside the project's 2.7 us budget.
