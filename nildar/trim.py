"""Production trim of the Nildar detector: the tester's step at code 4 -> tau(4) -> the strap code."""
import argparse
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from nildar.measure import MeasureError, read_wrdata

# tau at 27 C whose excursions at -40 C and 105 C are equal about 300 ns: x0.9733 and x1.0442 of
# tau(27 C) on the macro's TRIG at every process corner (notes/trim-centre.md)
TARGET_NS = 297.4
STEP_V, STEP_TOL_V = 0.300, 0.030    # the tester's step at the pin, and how far a trace may be off it
EDGE_NS = 30.0                       # the tester's linear edge
SETTLE_NS = 100.0                    # fit start after the edge's end: bond-wire ringing on C_dec gone
PRE_NS, GUARD_NS = 200.0, 50.0       # settled current needed before the edge, and kept clear of it
AFTER_US = 4.0                       # trace needed after the edge (the gate's decay is ~1-1.5 us)
MIN_SAMPLES = 200                    # in the fit window
DETECTOR_NS = (150.0, 600.0)         # the detector's design range of tau(4)
AMBIGUOUS = 3.0                      # two decays in range: the detector's charge must be 3x the other's
SIGMA_MAX_PCT = 2.0                  # the fit budget for tau4 (one standard uncertainty)
SUBTRACTED_MAX = 1.0                 # C_dec's charge in the fit window against the larger decay's
NOISE_MAX_PCT = 0.5                  # residual charge rms against the larger decay's charge
FIT_MAX_PCT = 0.2                    # residual beyond the current channel's noise, against the detector's charge
TAIL_SIGNIFICANT = 5.0               # settling tail amplitude in its own standard uncertainties
CDEC_LIMIT_PF = 300.0                # largest decoupling the checks trimmed within budget (16 steps averaged)
GRID_NS = np.geomspace(50.0, 5000.0, 41)
TAIL_GRID_NS = np.geomspace(20.0, 2000.0, 41)
RATIO = 1.5                          # tau2 >= 1.5 tau1: closer decays are one decay to this record


class TrimError(Exception):
    """The trace cannot give a code."""


Fit = namedtuple("Fit", "taus amps cdec g sigmas tail residual expected")
Result = namedtuple("Result", "code tau4_ns tau4_sigma_pct tau2_ns cdec_pf g_us residual_pct miss_pct")  # as main prints


def err_pct(tau_ns, target=300.0):
    """|tau - target| / target x 100: a magnitude, so that an error of either sign is judged alike."""
    if not target > 0:
        raise ValueError(f"target {target!r} ns must be positive")
    return abs(float(tau_ns) - target) / target * 100.0


def tau_of_code(tau4_ns, code):
    """R_rc = (17 - code) Ru and tau4 = 13 Ru C_rc: tau(code) = tau4 (17 - code) / 13."""
    return tau4_ns * (17 - code) / 13


def pick_code(tau4_ns, target=TARGET_NS):
    """The code 0..7 whose tau is nearest target; a tie goes to the lower code (the longer tau).
    A die beyond the trim's range gets the end code: how far it still misses is miss_pct's."""
    if not (np.isfinite(tau4_ns) and tau4_ns > 0):
        raise TrimError(f"tau4 = {tau4_ns!r} ns is not a positive number")
    return min(range(8), key=lambda c: (round(abs(tau_of_code(tau4_ns, c) - target), 6), c))


def miss_pct(tau4_ns, code, target=TARGET_NS):
    """How far the picked code leaves tau at 27 C from the target, in % (a magnitude); over half a
    step (tau4 outside 220.9 to 407.0 ns) the die is beyond the trim's range."""
    return err_pct(tau_of_code(tau4_ns, code), target)


def cumulative(y, s):
    """Running trapezoid integral of y over s, from 0."""
    return np.concatenate(([0.0], np.cumsum((y[1:] + y[:-1]) / 2 * np.diff(s))))


def lstsq(columns, y):
    """Least squares of y on the columns: (residual sum of squares, coefficients, residual)."""
    x = np.column_stack(columns)
    resid = y - x @ (coef := np.linalg.lstsq(x, y, rcond=None)[0])
    return resid @ resid, coef, resid


def search(rss, grid, n, starts=4):
    """Minimise rss over n time constants: a grid, then a pattern search in log tau from the best grid
    points (each at least two grid steps from a better one), keeping the best end."""
    lo, hi, pitch = np.log(grid[0]), np.log(grid[-1]), np.log(grid[1] / grid[0])
    ok = lambda p: np.all(p >= lo - 1e-9) and np.all(p <= hi + 1e-9) and (n == 1 or p[1] - p[0] >= np.log(RATIO) - 1e-9)
    cost = lambda p: rss(np.exp(p)) if ok(p) else np.inf
    points = [p for p in np.log(np.array(np.meshgrid(*[grid] * n)).reshape(n, -1).T) if ok(p)]
    chosen = []
    for p in sorted(points, key=cost):
        if all(np.max(np.abs(p - c)) > 2.5 * pitch for c in chosen):
            chosen.append(p)
        if len(chosen) == starts:
            break
    ends = []
    for best in chosen:
        best_cost, step, moves_left = cost(best), pitch, 300
        while step > 1e-4 and (moves_left := moves_left - 1):
            moves = [best + step * (np.array(d) - 1) for d in np.ndindex(*[3] * n)]
            k = int(np.argmin(move_costs := [cost(m) for m in moves]))
            best, best_cost, step = (moves[k], move_costs[k], step) if move_costs[k] < best_cost else (best, best_cost, step / 2)
        ends.append((best_cost, tuple(best)))
    return np.exp(np.array(min(ends)[1]))


def read_traces(paths):
    """t, i_pin, v_pin of one tester trace, or of several steps of one die averaged sample by sample."""
    paths = [paths] if isinstance(paths, (str, Path)) else list(paths)
    if not paths:
        raise TrimError("no trace given")
    traces = [read_wrdata(path, 2) for path in paths]
    t = traces[0][0]
    if any(len(x) != len(t) or not np.allclose(x, t, rtol=0, atol=1e-12) for x, _ in traces):
        raise TrimError("the traces do not share one time axis: steps are averaged sample by sample")
    return t, np.mean([y[0] for _, y in traces], axis=0), np.mean([y[1] for _, y in traces], axis=0)


def edge(t, v):
    """The step's 50 % crossing of the pin voltage, and the levels either side."""
    v_lo, v_hi = np.median(v[:10]), np.median(v[-10:])
    if abs(v_hi - v_lo - STEP_V) > STEP_TOL_V:
        raise TrimError(f"the pin voltage moves by {(v_hi - v_lo) * 1e3:.1f} mV from the trace's start to its end, "
                        f"not the tester's {STEP_V * 1e3:.0f} mV step: a garbled trace, or one that starts after the edge")
    mid = (v_lo + v_hi) / 2
    k = int(np.argmax(v > mid))
    if k == 0:
        raise TrimError("the pin voltage is above the step's middle at the trace's first sample: it starts after the edge")
    return t[k - 1] + (mid - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1])


def window(t, i, v):
    """Checks of the record; returns s, i - i_pre, v, v_pre and the channels' noise (from before the edge)."""
    if len(t) < MIN_SAMPLES or not np.all(np.isfinite(np.concatenate((t, i, v)))):
        raise TrimError(f"{len(t)} samples, or a value that is not a number: not a tester trace")
    if np.any(np.diff(t) <= 0):
        raise TrimError("the time does not rise at every sample")
    t_edge = edge(t, v)
    t0 = t_edge + (EDGE_NS / 2 + SETTLE_NS) * 1e-9
    if t_edge - t[0] < PRE_NS * 1e-9 + GUARD_NS * 1e-9:
        raise TrimError(f"the trace starts {(t_edge - t[0]) * 1e9:.0f} ns before the edge; "
                        f"{PRE_NS + GUARD_NS:.0f} ns are needed for the settled current")
    if t[-1] - t_edge < AFTER_US * 1e-6:
        raise TrimError(f"the trace ends {(t[-1] - t_edge) * 1e6:.2f} us after the edge; {AFTER_US:g} us are needed")
    pre, fit = t < t_edge - GUARD_NS * 1e-9, t >= t0
    if np.count_nonzero(fit) < MIN_SAMPLES:
        raise TrimError(f"{np.count_nonzero(fit)} samples after the edge; the fit needs {MIN_SAMPLES}")
    return t[fit] - t[fit][0], i[fit] - i[pre].mean(), v[fit], v[pre].mean(), i[pre].std(), v[pre].std()


def fit_tail(s, v, sigma_v):
    """V_s = V_inf + a_v exp(-s/tau_v) on the pin voltage; returns (V_inf, a_v, tau_v) and its covariance."""
    rss = lambda p: lstsq([np.ones_like(s), np.exp(-s / p[0])], v)[0]
    tau_v = search(rss, TAIL_GRID_NS * 1e-9, 1)[0]
    _, (v_inf, a_v), resid = lstsq([np.ones_like(s), np.exp(-s / tau_v)], v)
    jac = np.column_stack([np.ones_like(s), np.exp(-s / tau_v), a_v * s / tau_v ** 2 * np.exp(-s / tau_v)])
    noise = max(sigma_v, resid.std())
    return (v_inf, a_v, tau_v), noise ** 2 * np.linalg.inv(jac.T @ jac)


def fit_trace(t, i, v, decays=2):
    """The charge fit of the trace after the edge, with the standard uncertainty of each tau.

    After the edge (s = t - t0, t0 = the edge's end + SETTLE_NS) the pin current is

        i - i_pre = C dV/dt + G (V - V_pre) + A1 exp(-s/tau1) + A2 exp(-s/tau2)

    and the fit works on its charge, which is linear in (q0, C, G, A1 tau1, A2 tau2) for fixed taus:

        Q = q0 + C (V_s - V_inf) + G integral(V - V_pre) + sum_k A_k tau_k (1 - exp(-s/tau_k))
        V_s = V_inf + a_v exp(-s/tau_v)       (the pin's settling tail, fitted on the voltage channel)

    (tau1, tau2) come from a grid and a pattern search (variable projection); notes/trim-procedure.md
    gives the choices and the refusals.
    The uncertainty has the current channel's noise (white in i, a random walk in Q, through the
    least-squares sandwich) and the voltage channel's (through the tail V_s that C multiplies)."""
    s, di, v, v_pre, sigma_i, sigma_v = window(t, i, v)
    q, v_area = cumulative(di, s), cumulative(v - v_pre, s)
    (v_inf, a_v, tau_v), cov_tail = fit_tail(s, v, sigma_v)
    ev = np.exp(-s / tau_v)
    has_tail = abs(a_v) > TAIL_SIGNIFICANT * np.sqrt(cov_tail[1, 1])    # else C_dec is not seen: nan
    base = [np.ones_like(s), v_area] + ([a_v * ev] if has_tail else [])
    shape = lambda taus: [tau * (1 - np.exp(-s / tau)) for tau in taus]
    basis = np.linalg.qr(np.column_stack(base))[0]    # variable projection: the terms linear in (q0, G, C)
    off_base = lambda x: x - basis @ (basis.T @ x)     # are projected out once, the decays' per (tau1, tau2)
    taus = search(lambda p: lstsq([off_base(np.column_stack(shape(p)))], off_base(q))[0], GRID_NS * 1e-9, decays)
    _, coef, resid = lstsq(base + shape(taus), q)
    g, cdec, amps = coef[1], (coef[2] if has_tail else np.nan), coef[-decays:]
    jac = np.column_stack(base + shape(taus) + [a * ((1 - np.exp(-s / tau)) - s / tau * np.exp(-s / tau))
                                                 for a, tau in zip(amps, taus)])
    m = np.linalg.inv(jac.T @ jac)
    # Q's noise is sigma_i dt_j summed: cov(Q_j, Q_k) = sigma_i^2 sum over m <= min(j, k) of dt_m^2
    dt = np.diff(s)
    tails = np.cumsum(jac[::-1], axis=0)[::-1][1:] * dt[:, None]
    cov = sigma_i ** 2 * m @ (tails.T @ tails) @ m
    expected = sigma_i * np.sqrt(max(0.0, np.sum(np.cumsum(dt ** 2)) - np.trace(m @ tails.T @ tails)) / len(s))
    if has_tail:    # the tail's own uncertainty moves the term C (V_s - V_inf) that is subtracted
        lever = m @ jac.T @ np.column_stack([0 * s, cdec * ev, cdec * a_v * s / tau_v ** 2 * ev])
        cov = cov + lever @ cov_tail @ lever.T
    sigmas = np.sqrt(np.diag(cov))[-decays:]
    return Fit(taus, amps, cdec, g, sigmas, (v_inf, a_v, tau_v), resid.std(), expected)


def detector(fit):
    """Index of the detector's decay: the one in DETECTOR_NS with positive amplitude and the larger charge."""
    lo, hi = DETECTOR_NS
    charges = fit.amps * fit.taus
    inside = [k for k, tau in enumerate(fit.taus) if lo <= tau * 1e9 <= hi and fit.amps[k] > 0]
    found = ", ".join(f"{tau * 1e9:.0f} ns ({c * 1e12:.3f} pC)" for tau, c in zip(fit.taus, charges))
    if not inside:
        raise TrimError(f"no decay inside the detector's range {lo:g}-{hi:g} ns with a positive charge: fitted {found}")
    inside.sort(key=lambda k: -charges[k])
    if len(inside) == 2 and charges[inside[0]] < AMBIGUOUS * charges[inside[1]]:
        raise TrimError(f"two decays inside the detector's range with charges within {AMBIGUOUS:g}x: fitted {found}")
    return inside[0]


def trim(t, i, v):
    """The code for one die from its tester record at code 4, or TrimError."""
    fit = fit_trace(np.asarray(t, float), np.asarray(i, float), np.asarray(v, float))
    charge = np.max(np.abs(fit.amps * fit.taus))    # the larger decay's charge in the fit window
    subtracted = abs(fit.cdec * fit.tail[1]) / charge if np.isfinite(fit.cdec) else 0.0
    if subtracted > SUBTRACTED_MAX:
        raise TrimError(f"dominated by the subtracted term: C_dec = {fit.cdec * 1e12:.0f} pF moves {subtracted:.2f}x "
                        f"the larger decay's charge in the fit window (limit {SUBTRACTED_MAX:g}x)")
    if fit.residual > NOISE_MAX_PCT / 100 * charge:
        raise TrimError(f"too noisy: the fit's residual is {fit.residual / charge * 100:.2f} % of the "
                        f"larger decay's charge (limit {NOISE_MAX_PCT:g} %)")
    k = detector(fit)
    tau4_ns, sigma_pct, charge = fit.taus[k] * 1e9, fit.sigmas[k] / fit.taus[k] * 100, fit.amps[k] * fit.taus[k]
    if not sigma_pct <= SIGMA_MAX_PCT:
        raise TrimError(f"tau4 = {tau4_ns:.1f} ns is uncertain by {sigma_pct:.2f} % (budget {SIGMA_MAX_PCT:g} %): "
                        f"average more steps of the die, or lower the channels' noise")
    excess = np.sqrt(max(0.0, fit.residual ** 2 - fit.expected ** 2))
    if excess > FIT_MAX_PCT / 100 * charge:
        raise TrimError(f"poorly fitted: {excess * 1e15:.2f} fC rms of the residual is not the current channel's noise, "
                        f"{excess / charge * 100:.2f} % of the detector's charge (limit {FIT_MAX_PCT:g} %)")
    other = [j for j in range(len(fit.taus)) if j != k]
    code = pick_code(tau4_ns)
    return Result(code, tau4_ns, sigma_pct, fit.taus[other[0]] * 1e9 if other else np.nan,
                  fit.cdec * 1e12, fit.g * 1e6, fit.residual / charge * 100, miss_pct(tau4_ns, code))


def trim_file(paths):
    """trim() on a tester trace file, or on several steps of one die averaged."""
    return trim(*read_traces(paths))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nildar.trim", description=__doc__.split("\n")[0])
    parser.add_argument("trace", nargs="+", help="tester_trace.txt (several: steps of one die, averaged)")
    args = parser.parse_args(argv)
    try:
        result = trim_file(args.trace)
    except (TrimError, MeasureError) as error:
        print(f"Error: trim: {error}", file=sys.stderr)
        return 2
    names = ("code", "tau4_fit_ns", "tau4_sigma_pct", "tau2_fit_ns", "cdec_fit_pf", "g_fit_us", "residual_pct", "miss_pct")
    for name, value in zip(names, result):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
