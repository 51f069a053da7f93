"""Crossings: the macro's short benches run once at combinations that the sign-off's corners can't express."""
import argparse
import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "netlist"
EXTRACTED = ROOT / "build" / "extracted"
DRAWN = ("nildar_rc_detector", "nildar_driver", "nildar_clamp")
OUT = ROOT / "build" / "crossings"
CELLS = ("nildar_rc_detector", "nildar_driver", "nildar_clamp", "nildar_rdiode")
MODELS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")
COMPAT = "Compatibility modes selected: hs a"

# (process, temperature C, supply V, res, cap, [(bench, deck params)]), with what each crossing is for
CROSSINGS = {
    # the locked fast corner at the low supply: least follower gate drive on a hot, leaky clamp
    "ff_hot_lowvdd": ("ff", 105, 1.62, "low", "low",
                      [("trim", {"vdd": 1.62}), ("tlp", {"vdd": 1.62, "itlp": 1.33}),
                       ("spike", {"vdd": 1.98}), ("standby", {"vdd": 1.62})]),
    # slow and cold with short R (short tau_g) but large C: the HBM tail after the window
    "ss_cold_rlow_chigh": ("ss", -40, 1.62, "low", "high",
                           [("trim", {"vdd": 1.62}), ("hbm", {"vdd": 1.62, "t_obs_us": 4})]),
    # fast and hot with long R (long tau_g) but small C: the powered recovery
    "ff_hot_rhigh_clow": ("ff", 105, 1.98, "high", "low",
                          [("trim", {"vdd": 1.98}), ("spike", {"vdd": 1.98})]),
}
# bench: (figure, limit or None (printed only), unit, the project's budget or None)
FIGURES = {
    "trim": ("tau_err_pct", 15.0, "%", None),
    "tlp": ("rail_peak_v", 4.0, "V", None),
    "hbm": ("rail_max_v", 4.0, "V", 3.5),
    "spike": ("recovery_us", 3.0, "us", 2.7),
    "standby": ("idd_ua", None, "uA", None),
}
KIT_LEVEL = {"low": "low", "high": "high", "nom": "nom"}
RESCAP_LEVEL = {"low": "low", "high": "high", "nom": "typical"}


class CrossingError(Exception):
    """A crossing can't be set up (kit files or netlists missing)."""


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(pdk_root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise CrossingError(f"{folder}: no sky130.lib.spice; set PDK_ROOT to the kit")
    return folder


def header_text(name, process, temp_c, vdd, res, cap, kit):
    """The kit's section for this crossing, composed file by file as libs.tech/combined/sky130.lib.spice
    composes its own (continuous/parameters_fet_P, parameters_res_R, parameters_cap_C, continuous/models_*,
    corners/P.spice, corners/P/specialized_cells.spice, rescap/res_R__cap_C.spice and its __lin), then
    the sign-off's three lines (.option seed=1, .temp T, .param vdd=V). The sign-off's sky130 corners
    pair res and cap, and a corner's params can't move a kit parameter, so the crossing is built here."""
    if res not in KIT_LEVEL or cap not in KIT_LEVEL:
        raise CrossingError(f"{name}: res {res!r} and cap {cap!r} must each be low, nom or high")
    rescap = f"rescap/res_{RESCAP_LEVEL[res]}__cap_{RESCAP_LEVEL[cap]}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{KIT_LEVEL[res]}.spice",
             f"continuous/parameters_cap_{KIT_LEVEL[cap]}.spice",
             *(f"continuous/models_{model}.spice" for model in MODELS),
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"{rescap}.spice", f"{rescap}__lin.spice"]
    missing = [file for file in files if not (kit / file).is_file()]
    if missing:
        raise CrossingError(f"{name}: the kit has no " + ", ".join(missing))
    lines = [f"* crossing {name}: {process}, {vdd:g} V, {temp_c:g} C, res {res}, cap {cap} (kit sections by hand)",
             *(f".param {switch}" for switch in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                                 "process_mc_factor=1", "mismatch_factor=1")),
             *(f".include {kit / file}" for file in files),
             ".option seed=1", f".temp {temp_c:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def cells_text():
    """The three leaf netlists, one after another, each extracted."""
    parts = ["* The cells of the crossings, extracted"]
    for cell in CELLS:
        drawn = cell in DRAWN
        path = (EXTRACTED if drawn else NETLISTS) / f"{cell}.spice"
        remedy = "`make layout` and `signoff extract signoff/nildar_core.toml`" if drawn else "`make netlists`"
        if not path.is_file():
            raise CrossingError(f"{path}: missing; run {remedy} first")
        text = path.read_text()
        if not re.search(rf"(?mi)^\.subckt {cell} ", text):
            raise CrossingError(f"{path}: no .subckt {cell}; rerun {remedy}")
        parts += [f"* {cell}", text.rstrip()]
    return "\n".join(parts) + "\n"


def run_bench(trimrun, bench, folder, header, cells, params):
    """One bench at one crossing: the figures that trimrun prints (standby: the plain deck at code 4)."""
    if bench == "standby":
        return trimrun.simulate(folder / "standby", BENCHES / "standby.sp", 4, params, header, cells,
                                "plain deck, as-drawn code 4") | {"code": 4}
    return trimrun.run(bench, folder / bench, header, cells, params)


def without_compat_mode(folder):
    """Run logs under folder that lack the kit's ngspice settings (benches/.spiceinit not read)."""
    return [log for log in sorted(folder.rglob("run.log")) if COMPAT not in log.read_text()]


def judge(bench, values):
    """(figure, value, limit, budget, status) for one bench's figures."""
    figure, limit, unit, budget = FIGURES[bench]
    if figure not in values or not math.isfinite(values[figure]):
        return figure, None, limit, budget, f"FAIL: no figure {figure}"
    value = values[figure]
    if limit is None:
        return figure, value, limit, budget, "printed"
    if value > limit:
        return figure, value, limit, budget, "MISSED"
    return figure, value, limit, budget, "met" if budget is None or value <= budget else "met, over budget"


def number(value, digits=4):
    return "-" if value is None else f"{value:.{digits}g}"


def table(rows):
    head = ["crossing", "bench", "figure", "value", "limit", "budget", "status", "code",
            "tau4_fit_ns", "tau4_recheck_ns"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        unit = FIGURES[row["bench"]][2]
        limit = "printed" if row["limit"] is None else f"<= {row['limit']:g} {unit}"
        budget = "-" if row["budget"] is None else f"{row['budget']:g} {unit}"
        cells = [row["crossing"], row["bench"], row["figure"], f"{number(row['value'])} {unit}" if row["value"]
                 is not None else "-", limit, budget, row["status"], number(row.get("code")),
                 number(row.get("tau4_fit_ns")), number(row.get("tau4_recheck_ns"))]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    """python3 -m nildar.crossings [--only NAME] (after `make netlists layout` and the extraction, or
    `make crossings`). Each bench runs through nildar.trimrun with the
    extracted cells (build/extracted/), as in the sign-off, and its figure is held against
    its limit. Any failed run or missed limit exits 1."""
    parser = argparse.ArgumentParser(prog="python3 -m nildar.crossings", description=__doc__.splitlines()[0])
    parser.add_argument("--only", choices=sorted(CROSSINGS), help="run one crossing")
    args = parser.parse_args(argv)
    try:
        from nildar import measure, trimrun
    except ImportError as error:
        print(f"Error: crossings: the trimmed-run command can't be imported ({error})", file=sys.stderr)
        return 2
    os.environ["SPICE_USERINIT_DIR"] = str(BENCHES)
    rows = []
    try:
        kit, cells = kit_folder(), cells_text()
        for name, (process, temp_c, vdd, res, cap, benches) in CROSSINGS.items():
            if args.only and name != args.only:
                continue
            folder = OUT / name
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            header, netlist = folder / "header.spice", folder / "cells.spice"
            header.write_text(header_text(name, process, temp_c, vdd, res, cap, kit))
            netlist.write_text(cells)
            for bench, params in benches:
                print(f"== {name} {bench} {params}", flush=True)
                try:
                    values = run_bench(trimrun, bench, folder, header, netlist, params)
                    bad_logs = without_compat_mode(folder / bench)
                    if bad_logs:
                        raise trimrun.RunError(f"{bad_logs[0]}: ngspice ran without the kit's settings "
                                               f"(no '{COMPAT}'; benches/.spiceinit not read)")
                    figure, value, limit, budget, status = judge(bench, values)
                except (trimrun.RunError, measure.MeasureError, OSError) as error:
                    print(f"Error: {name} {bench}: {error}", file=sys.stderr)
                    figure, limit, _, budget = FIGURES[bench]
                    values, value, status = {"error": str(error)}, None, "FAIL: run failed"
                rows.append(dict(values, crossing=name, bench=bench, params=params, figure=figure, value=value,
                                 limit=limit, budget=budget, status=status))
                print(f"   {figure} = {number(value)} {FIGURES[bench][2]}: {status}", flush=True)
    except CrossingError as error:
        print(f"Error: crossings: {error}", file=sys.stderr)
        return 2
    text = table(rows)
    print(text)
    (OUT / "results.json").write_text(json.dumps(rows, indent=1) + "\n")
    (OUT / "table.md").write_text(text + "\n")
    bad = [row for row in rows if row["status"].startswith(("FAIL", "MISSED"))]
    if bad:
        print(f"crossings: {len(bad)} of {len(rows)} runs failed or missed their limits", file=sys.stderr)
        return 1
    print(f"crossings: all {len(rows)} runs met their limits (every cell extracted)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
