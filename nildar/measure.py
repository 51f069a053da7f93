"""Measurements that the Nildar benches make from traces that ngspice writes with wrdata."""
import argparse
import math
import sys

import numpy as np


class MeasureError(Exception):
    """The trace cannot give the figure."""


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors: (x, y) pairs side by side.

    Returns x and a list of y arrays. Every pair must share one x, and x must rise."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the trace ({error.strerror})") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows; a trace needs at least 3")
    if any(len(row) != 2 * columns for row in rows):
        raise MeasureError(f"{path}: every row must hold {2 * columns} numbers ({columns} x, y pairs)")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: the trace holds nan or inf")
    x = table[:, 0]
    if any(not np.array_equal(table[:, 2 * k], x) for k in range(columns)):
        raise MeasureError(f"{path}: the vectors do not share one x axis")
    if np.any(np.diff(x) < 0):
        raise MeasureError(f"{path}: x does not rise")
    return x, [table[:, 2 * k + 1] for k in range(columns)]


def time_average(t, y, start, stop):
    """Time-weighted mean of y over [start, stop]; the trace must cover the window."""
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"the window {start:g}-{stop:g} s is not inside the trace ({t[0]:g}-{t[-1]:g} s)")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, y)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))


def recovery(t, i, start, pre=(None, None), band=1e-6, arm=0.5, hold=1e-6, bound_after=None):
    """Time from `start` until i(t) is back within `band` of its pre-start value for good.

    i_pre is i's time average over the `pre` window (default: 0.5 to 0.95 of `start`, which keeps
    the spike's own edge out of it).
    The current must have passed `arm` (the clamp fired) and stay inside the band for at least
    `hold` before the trace ends. A current not back for good by then has no figure, unless the
    trace runs on for `bound_after` or more past the start: then t_rec is the lower bound
    t_end - start, a decided miss of any limit below bound_after. Returns (t_rec, i_pre, i_peak)."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    pre_start = pre[0] if pre[0] is not None else start * 0.5
    pre_stop = pre[1] if pre[1] is not None else start * 0.95
    if pre_stop > start:
        raise MeasureError(f"the pre-spike window ends at {pre_stop:g} s, after the spike's start at {start:g} s")
    i_pre = time_average(t, i, pre_start, pre_stop)
    after = t >= start
    if not np.any(after):
        raise MeasureError(f"the trace ends at {t[-1]:g} s, before the spike's start at {start:g} s")
    i_peak = float(np.max(i[after]))
    if i_peak < arm:
        raise MeasureError(f"the current peaked at {i_peak:g} A, below {arm:g} A: the clamp never fired")
    outside = np.abs(i - i_pre) > band
    outside[~after] = False
    if not np.any(outside):
        raise MeasureError(f"the current never left the {band:g} A band after the start")
    k = int(np.nonzero(outside)[0][-1])
    bounded = bound_after is not None and t[-1] - start >= bound_after
    if k == len(t) - 1:
        if bounded:
            return float(t[-1] - start), i_pre, i_peak
        raise MeasureError(f"the current is still {abs(i[-1] - i_pre):g} A from its pre-spike value at the trace's end")
    dev_k, dev_next = abs(i[k] - i_pre), abs(i[k + 1] - i_pre)
    t_back = t[k] + (dev_k - band) / (dev_k - dev_next) * (t[k + 1] - t[k])
    if t[-1] - t_back < hold:
        if bounded:
            return float(t[-1] - start), i_pre, i_peak
        raise MeasureError(f"the trace ends {t[-1] - t_back:g} s after the current came back; {hold:g} s are needed to show it stays")
    return float(t_back - start), i_pre, i_peak


def phase_margin(f, tre, tim):
    """Phase margin of a return ratio T = tre + j tim over frequency f.

    The phase is unwrapped from the lowest frequency. At every crossing of |T| = 1 (found
    between samples and placed by interpolation in log f) the margin is 180 deg - |phase|;
    the figure is the smallest. Returns (margin_deg, crossing frequencies)."""
    f = np.asarray(f, float)
    tret = np.asarray(tre, float) + 1j * np.asarray(tim, float)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("the frequencies must be positive and rising")
    log_mag = np.log10(np.abs(tret))
    phase = np.degrees(np.unwrap(np.angle(tret)))
    if log_mag[0] >= 0 or log_mag[-1] >= 0:
        raise MeasureError("|T| is not below 1 at both ends of the sweep: widen the sweep to see every crossing")
    sign = log_mag > 0
    edges = np.nonzero(sign[1:] != sign[:-1])[0]
    if len(edges) == 0:
        raise MeasureError("|T| never reaches 1: there is no crossing to take a margin at")
    margins, crossings = [], []
    for k in edges:
        share = log_mag[k] / (log_mag[k] - log_mag[k + 1])
        crossings.append(float(10 ** (math.log10(f[k]) + share * (math.log10(f[k + 1]) - math.log10(f[k])))))
        margins.append(180.0 - abs(phase[k] + share * (phase[k + 1] - phase[k])))
    return float(min(margins)), crossings


def margin_figures(trace):
    """The loop bench's figures from its wrdata trace of f, Re T, Im T: phase_margin_deg, n_cross and
    f_cross_hi_mhz (the highest crossing)."""
    f, (tre, tim) = read_wrdata(trace, 2)
    margin, crossings = phase_margin(f, tre, tim)
    return {"phase_margin_deg": margin, "n_cross": len(crossings), "f_cross_hi_mhz": crossings[-1] / 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nildar.measure", description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    rec = sub.add_parser("recovery", help="recovery_us from a wrdata trace of time and current")
    rec.add_argument("trace")
    rec.add_argument("--start", type=float, required=True, help="the spike's start, s")
    rec.add_argument("--pre", type=float, nargs=2, default=(None, None), help="window for the pre-spike current, s")
    rec.add_argument("--band", type=float, default=1e-6, help="A (default 1e-6)")
    rec.add_argument("--arm", type=float, default=0.5, help="A the current must pass (default 0.5)")
    rec.add_argument("--hold", type=float, default=1e-6, help="s the current must stay back (default 1e-6)")
    mar = sub.add_parser("margin", help="phase_margin_deg from a wrdata trace of f, Re T, Im T")
    mar.add_argument("trace")
    args = parser.parse_args(argv)
    try:
        if args.what == "recovery":
            t, (i,) = read_wrdata(args.trace, 1)
            t_rec, i_pre, i_peak = recovery(t, i, args.start, args.pre, args.band, args.arm, args.hold)
            print(f"recovery_us = {t_rec * 1e6:.6g}")
            print(f"ipre_ua = {i_pre * 1e6:.6g}")
        else:
            for name, value in margin_figures(args.trace).items():
                print(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"Error: {args.what}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
