"""A second 2 kV discharge on the rail that the first one left charged: its peak beside the residue."""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from nildar import measure

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "second"
START_S = 1e-9
RESIDUE_AFTER_S = 4e-6
SECOND_AFTER_US = 20
OBSERVE_US = 24
CONFIGS = ("signoff/nildar.toml", "signoff/nildar_3v3.toml")
# a run's folder is its corner and its `at` values, so ss_cold's must not take ss_cold_rlow's
PARAMS = ("t_obs_us", "t2_us", "kv2", "cdec_pf")


def rail_at(t, rail, when):
    if not t[0] <= when <= t[-1]:
        raise measure.MeasureError(f"{when:g} s is not inside the trace ({t[0]:g}-{t[-1]:g} s)")
    return float(np.interp(when, t, rail))


def figures(t, rail, second_s, residue_after_s=RESIDUE_AFTER_S):
    """Rail figures in V of two discharges, the first starting at START_S and the second at second_s:

        first_peak_v     the largest rail before the second starts
        residue_v        the rail residue_after_s after the first's start
        at_second_v      the rail as the second starts
        second_peak_v    the largest rail from the second's start on
        second_rise_v    second_peak_v - at_second_v

    The trace must reach residue_after_s past the second's start, or the second's peak is not whole."""
    if not START_S + residue_after_s <= second_s:
        raise measure.MeasureError(f"the second discharge at {second_s:g} s starts before the residue's time")
    if t[-1] < second_s + residue_after_s:
        raise measure.MeasureError(f"the trace ends at {t[-1]:g} s, before {second_s + residue_after_s:g} s: truncated")
    first = t < second_s
    out = {"first_peak_v": float(rail[first].max()), "residue_v": rail_at(t, rail, START_S + residue_after_s),
           "at_second_v": rail_at(t, rail, second_s), "second_peak_v": float(rail[~first].max())}
    out["second_rise_v"] = out["second_peak_v"] - out["at_second_v"]
    return out


def trace_figures(path, second_s):
    t, (rail, _gate, _current) = measure.read_wrdata(path, 3)
    return figures(t, rail, second_s)


def run_config(config, corners, jobs):
    """Run the hbm bench of one configuration with the second discharge at every corner, at the fixture's
    100 pF alone (the rows' other decouplings would run too); {corner: figures}."""
    name = Path(config).stem
    out = OUT / name
    command = ["signoff", "sim", config, "hbm", "--corner", ",".join(corners), "-j", str(jobs), "--out", str(out),
               "--at", f"t_obs_us={OBSERVE_US}", "--at", "cdec_pf=100", "--at", f"t2_us={SECOND_AFTER_US}", "--at", "kv2=2"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasureError(f"{' '.join(command)} failed (exit {done.returncode}); see {OUT / name}.log")
    results = {}
    for corner in corners:
        traces = [path for path in sorted((out / "spec" / "hbm").glob(f"{corner}_*/trim/hbm_trace.txt"))
                  if path.parts[-3][len(corner) + 1:].startswith(PARAMS)]
        if len(traces) != 1:
            raise measure.MeasureError(f"{name} {corner}: {len(traces)} hbm traces under {out}; one is needed")
        results[corner] = trace_figures(traces[0], SECOND_AFTER_US * 1e-6 + START_S)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nildar.second", description=__doc__)
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot,ff_hot_rhigh,ss_cold_rlow")
    parser.add_argument("-j", "--jobs", type=int, default=5)
    parser.add_argument("--configs", default=",".join(CONFIGS))
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    corners = args.corners.split(",")
    failed = False
    print("| macro | corner | first peak (V) | rail at 4 us (V) | rail at the second (V) | second peak (V) | rise (V) |")
    print("|---|---|---|---|---|---|---|")
    for config in args.configs.split(","):
        try:
            results = run_config(config, corners, args.jobs)
        except (measure.MeasureError, OSError) as error:
            print(f"Error: second: {error}", file=sys.stderr)
            failed = True
            continue
        for corner, f in results.items():
            print(f"| {Path(config).stem} | {corner} | {f['first_peak_v']:.3f} | {f['residue_v']:.3f} | "
                  f"{f['at_second_v']:.3f} | {f['second_peak_v']:.3f} | {f['second_rise_v']:.3f} |")
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
