# The production trim procedure (nildar/trim.py)

## The model fitted
After the tester's edge (s = t - t0, t0 = 100 ns after the edge's end) the pin current is

    i - i_pre = C dV/dt + G (V - V_pre) + A1 exp(-s/tau1) + A2 exp(-s/tau2)

i_pre and V_pre are the means before the edge, so the constant b of i = ... + G V + b drops out and
G is the settled current's step over the voltage's. The fit is on the charge Q = integral of
(i - i_pre) from t0:

    Q = q0 + C (V_s - V_inf) + G integral(V - V_pre) + sum_k A_k tau_k (1 - exp(-s/tau_k))
    V_s = V_inf + a_v exp(-s/tau_v)    (the pin's settling tail, fitted on the voltage channel alone)

Linear in (q0, C, G, A1 tau1, A2 tau2) for fixed taus: those are projected out, and (tau1, tau2),
tau2 >= 1.5 tau1, come from a 41-point grid per axis (50 ns to 5 us) and a pattern search in log tau
from the four best separated grid points. Three choices, each from a failure:
- C multiplies the fitted tail V_s, not the measured V: with the measured V (100 uV rms) as the
  regressor, its noise drove the fitted C to 0.5 pF on the bench's 100 pF record, and the tail's
  0.18 pC went into the decays (tau4 258 ns against 305 ns on TRIG).
- Charge, not current: what is left of the edge's transient after the fit start has a finite
  charge, a constant in Q taken by q0. (The long ringing first seen here was the simulator's,
  notes/tester-numerical-ringing.md; the charge fit is kept for what a real probe card rings.)
  The price is precision: least squares on Q, whose noise is a random walk, is about 1.8x less
  precise than on i.
- Four starts of the search: from the best grid point alone, a 300 ns detector with a small 80 ns
  decay was fitted as 320 ns and 480 ns.

The fit starts 100 ns after the edge's end.

## Uncertainty of tau4
The current channel's noise sigma_i (rms before the edge) is white in i, a random walk in Q:
cov(Q_j, Q_k) = sigma_i^2 sum over m <= min(j, k) of dt_m^2, carried through the least squares'
sandwich M J^T S J M (M = (J^T J)^-1, J the Jacobian in all parameters). The voltage channel
enters through the tail: the covariance of (V_inf, a_v, tau_v) from its own fit, times the lever
M J^T d(C V_s)/d(tail). Checked on 40 synthetic records each (bench-like: tau 300 ns, gate decay
0.15 uA at 850 ns, tester noise): one record, scatter 5.9 %, estimate 5.2 %; 16 records averaged,
100 pF: 1.38 % against 1.27 %; 300 pF: 1.65 % against 1.70 %.

## Rules (TrimError, no code)
- read: a missing or garbled file (measure.read_wrdata); time not rising; under 200 samples.
- step: the pin voltage must move 300 +- 30 mV from the first to the last samples; the edge is its
  50 % crossing. At least 250 ns before the edge, 4 us after it, 200 samples in the fit window.
- dominated: C_dec |a_v|, the charge the decoupling moves in the window, over the larger decay's
  charge, above 1x. Its error is a fraction of it (the pin is not the die: 0.16 ohm of bond and pad
  carry C dV/dt), so it is refused before any noise figure.
- too noisy: the residual's rms above 0.5 % of the larger decay's charge.
- detector: the decay with 150 ns <= tau <= 600 ns and a positive charge; both in range with
  charges within 3x of each other is ambiguous; none in range is refused.
- uncertain: the standard uncertainty of tau4 above 2 %.
- poorly fitted: the residual beyond what sigma_i explains (rms, in quadrature) above 0.2 % of the
  detector's charge.
- code: tau(code) = tau4 (17 - code) / 13; the nearest of TARGET_NS = 297.4 ns (the temperature
  centre, notes/trim-centre.md), a tie to the lower code (the longer tau). A die beyond the range
  (tau4 outside 220.9 to 407.0 ns) gets the end code, and miss_pct says how far it still is: a
  production flow bins it on its final tau, which the sign-off's tau_trim judges.
Without a settling tail (a_v within 5 of its uncertainties) C is not seen: it is reported as nan
and left out of the fit.

## The tester's record
One step recorded with 10 nA and 100 uV rms a 5 ns sample leaves tau4 uncertain by 2.9 to 6.6%
(the free gate decay sets that floor: 2.6% for any fit of one record from a start 60 ns after the
edge, by the Fisher information of i). So the tester repeats the step and records the mean of
n_avg = 256 repeats (benches/tester.sp): the circuit repeats, each repeat has its own channel
noise, so the mean's noise is 1/16 of one repeat's (0.63 nA, 6.3 uV). About 2.6 ms of tester
time a die at 10 us a repeat. The fit's uncertainty then reads 0.2 to 0.5%.

## Over the decoupling (`make trim-decoupling`)
The tester deck at 27 C and code 4, each process with its res/cap corner, the drawn cells
extracted (build/extracted/); truth: the same deck with a clean step, tau
on the macro's TRIG. Run `make trim-decoupling` before the detector was drawn (driver and clamp extracted, detector schematic; real 3 min 1 s; table in build/trimsweep/table.md):

| corner | 20 pF | 100 pF | 300 pF | 1 nF | 10 nF |
|---|---|---|---|---|---|
| tt (303.68 ns) | 0.26 %, code 4 | 0.16 %, 4 | 0.07 %, 4 | dominated, 2.10x | dominated, 33.3x |
| ss, res/cap high (380.48 ns) | 0.27 %, 7 | 0.14 %, 7 | 0.20 %, 7 | dominated, 1.92x | dominated, 17.4x |
| ff, res/cap low (233.82 ns) | 0.24 %, 0 | 0.16 %, 0 | 0.01 %, 0 | dominated, 2.33x | dominated, 35.6x |
| ff, res/cap high (392.80 ns) | 0.23 %, 7 | 0.05 %, 7 | 0.27 %, 7 | dominated, 1.89x | dominated, 17.3x |
| ss, res/cap low (226.47 ns) | 0.45 %, 0 | 0.36 %, 0 | 0.20 %, 0 | dominated, 2.37x | dominated, 35.9x |

With the detector drawn (commit 4ae69d2's cells, every cell extracted; `make trim-decoupling`,
real 3 min 31 s), the same limit holds: 0.02 to 0.33 % up to 300 pF at every corner, and 1 nF and
10 nF refused at every corner.

| corner | 20 pF | 100 pF | 300 pF | 1 nF | 10 nF |
|---|---|---|---|---|---|
| tt (319.10 ns) | 0.20 %, code 5 | 0.06 %, 5 | 0.15 %, 5 | dominated, 1.96x | dominated, 29.0x |
| ss, res/cap high (397.86 ns) | 0.25 %, 7 | 0.17 %, 7 | 0.21 %, 7 | dominated, 1.83x | dominated, 16.6x |
| ff, res/cap low (247.11 ns) | 0.12 %, 1 | 0.03 %, 1 | 0.13 %, 1 | dominated, 2.16x | dominated, 34.6x |
| ff, res/cap high (410.44 ns) | 0.15 %, 7 | 0.02 %, 7 | 0.33 %, 7 | dominated, 1.80x | dominated, 16.5x |
| ss, res/cap low (239.54 ns) | 0.29 %, 1 | 0.20 %, 1 | 0.02 %, 1 | dominated, 2.21x | dominated, 34.8x |

The run before the layout (every cell schematic, the tester at a 0.25 ns trapezoidal step with
trrandom noise) read 0.01 to 0.34 % up to 300 pF and refused 1 nF and 10 nF at every corner: the
same limit.

(|tau4 fit - tau4 true| / tau4 true and the code, or the refusal with the decoupling's charge
against the detector's.) The trim holds its 2% up to 300 pF of domain decoupling with the
tester's stated supply tail (the last 1%, 3 mV, settling with 150 ns): nildar.trim.CDEC_LIMIT_PF.
The refusal scales with C_dec times the tail: a tester supply whose last 1% settles ten times
smaller would move the limit about tenfold; that was not run. Above the limit the procedure
refuses the trace and gives no code. The sign-off's rows at 1 nF and 10 nF take the code the procedure picks for the same die
at 300 pF (nildar.trimrun: the code belongs to the die) and print tester_cdec_pf.

## In the sign-off
CI's `signoff run signoff/nildar.toml` of commit 4ae69d2 (every cell extracted), 8 fixed-seed
mismatch samples at tt, ss_cold and ff_hot: trim_fit 0.05 to 1.07 % at tt, 0.03 to 0.83 % at
ss_cold, 0.04 to 1.61 % at ff_hot; trim_same_draw 0 in every sample.

The earlier CI run with driver and clamp extracted and the detector schematic, 8
fixed-seed mismatch samples at tt, ss_cold and ff_hot: trim_fit (fit against tau(4) on TRIG, same
die) 0.02 to 1.04 % at tt, 0.06 to 0.81 % at ss_cold, 0.16 to 1.66 % at ff_hot; trim_same_draw 0 in
every sample. Sample 6 is the worst at each corner. Its ff_hot die, rerun by hand with four other
noise seeds (setseed before the digitiser), fits 234.1 to 236.7 ns against 233.9 ns: a bias of
about +0.7 % on that die and the noise's +-0.4 % about it, so 1.66 % is a draw 2.5 sigma out, not
a fault of the fit. The earlier schematic run (trrandom noise) read 0.03 to 1.07 %.

## Listed miss
At 105 C the clamp's subthreshold leakage follows exp(V_GATE / n V_T) of the decaying gate, which
adds decays at tau_g / 2 and tau_g / 3 inside the detector's range: a synthetic record of that
shape reads tau4 about 5% high with no refusal (tests/test_trim.py, xfail). The tester runs at
27 C, where the clamp leaks 5 nA, so the production trim does not meet it.
