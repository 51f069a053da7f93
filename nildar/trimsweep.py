"""The trim over the domain's decoupling: where the production trim still holds its 2% fit budget."""
import argparse
import os
import sys

from nildar import crossings, datasheet, measure, trim, trimrun

OUT = crossings.ROOT / "build" / "trimsweep"
CDEC_PF = (20, 100, 300, 1000, 10000)
BUDGET_PCT = 2.0


def corners_of(config):
    """{corner name: (process, res, cap, vdd)} of a sign-off configuration read as nildar.datasheet reads
    it, its included files' corners first, res and cap "nom" where a corner leaves them out."""
    try:
        loaded = datasheet.load_config(str(config), root=crossings.ROOT)
    except (datasheet.DatasheetError, KeyError, TypeError) as error:
        raise crossings.CrossingError(f"{config}: {error}") from None
    corners = {}
    for name, corner in loaded["corners"].items():
        try:
            corners[name] = (corner["process"], corner.get("res", "nom"), corner.get("cap", "nom"), float(corner["vdd"]))
        except (KeyError, TypeError, ValueError):
            raise crossings.CrossingError(f"{config}: a corner without a name, process or vdd: {corner}") from None
    if "tt" not in corners:
        raise crossings.CrossingError(f"{config}: no tt corner, so no nominal supply")
    return corners


def schematic_cells(macro):
    """The macro's leaf netlists from their schematics (the variant is not drawn)."""
    parts = [f"* The cells of {macro}, schematics"]
    for leaf in trimrun.MACROS[macro].leaves:
        path = crossings.NETLISTS / f"{leaf}.spice"
        if not path.is_file() or f".subckt {leaf} " not in path.read_text():
            raise crossings.CrossingError(f"{path}: missing or without .subckt {leaf}; run `make netlists` first")
        parts += [f"* {leaf}", path.read_text().rstrip()]
    return "\n".join(parts) + "\n"


def one(name, corner, vdd, cdec_pf, folder, cells, macro="nildar"):
    """fit_err (%) or the procedure's refusal for one corner and decoupling, at the macro's nominal vdd."""
    process, res, cap, _ = corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(crossings.header_text(name, process, trimrun.TESTER_TEMP_C, vdd, res, cap, crossings.kit_folder()))
    params = {"vdd": vdd, "cdec_pf": cdec_pf}
    trimrun.simulate(folder / "tester", trimrun.BENCHES / "tester.sp", 4, params, header, cells, "sweep, 27 C", macro)
    true = trimrun.need(trimrun.simulate(folder / "true", trimrun.BENCHES / "tester.sp", 4, dict(params, tail_mv=0),
                                         header, cells, "sweep, clean step, 27 C", macro), "tau_trig_ns", "clean step")
    try:
        result = trim.trim_file(folder / "tester" / "tester_trace.txt")
    except (trim.TrimError, measure.MeasureError) as error:
        return true, None, str(error)
    return true, result, ""


def largest_holding(holds):
    """The largest decoupling at which the trim holds, with every smaller one holding too; None if none."""
    ordered = sorted(holds)
    return max((c for c in ordered if all(holds[d] for d in ordered if d <= c)), default=None)


def main(argv=None):
    """python3 -m nildar.trimsweep [--macro nildar_3v3] (after `make netlists extracted`, or `make
    trim-decoupling`); nildar's cells are extracted, the variant's are its schematics.

    For each process/res/cap corner at the tester's 27 C and each decoupling, the tester deck at code 4
    gives the trace that nildar.trim reads, and the same deck with a clean step gives tau(4) on the
    macro's TRIG, the truth (fit_err = |tau4_fit - tau4_true| / tau4_true). A refused trace is an
    outcome, recorded with its reason, and a failed simulation exits 1. The figure is the largest
    decoupling at which every corner gives a code with fit_err <= 2% (nildar.trim.CDEC_LIMIT_PF)."""
    parser = argparse.ArgumentParser(prog="python3 -m nildar.trimsweep", description=__doc__.split("\n")[0])
    parser.add_argument("--macro", default="nildar", choices=sorted(trimrun.MACROS))
    macro = parser.parse_args(argv).macro
    os.environ.setdefault("SPICE_USERINIT_DIR", str(crossings.BENCHES))
    out = OUT if macro == "nildar" else OUT.with_name(f"trimsweep_{macro.split('_')[-1]}")
    out.mkdir(parents=True, exist_ok=True)
    cells = out / "cells.spice"
    lines = ["| corner | C_dec (pF) | tau4 true (ns) | tau4 fit (ns) | sigma (%) | fit_err (%) | code | outcome |",
             "|---|---|---|---|---|---|---|---|"]
    holds = {cdec: True for cdec in CDEC_PF}
    try:
        corners = corners_of(crossings.ROOT / "signoff" / f"{macro}.toml")
        cells.write_text(crossings.cells_text() if macro == "nildar" else schematic_cells(macro))
        for name, corner in corners.items():
            for cdec in CDEC_PF:
                true, result, refusal = one(name, corner, corners["tt"][3], cdec, out / f"{name}_{cdec}pF", cells,
                                            macro)
                if result is None:
                    holds[cdec] = False
                    lines.append(f"| {name} | {cdec} | {true:.2f} | - | - | - | - | refused: {refusal} |")
                    continue
                err = trim.err_pct(result.tau4_ns, true)
                holds[cdec] &= err <= BUDGET_PCT
                lines.append(f"| {name} | {cdec} | {true:.2f} | {result.tau4_ns:.2f} | {result.tau4_sigma_pct:.2f} | "
                             f"{err:.2f} | {result.code} | {'within' if err <= BUDGET_PCT else 'over'} {BUDGET_PCT:g} % |")
    except (trimrun.RunError, crossings.CrossingError, OSError) as error:
        print(f"Error: trimsweep: {error}", file=sys.stderr)
        return 1
    limit = largest_holding(holds)
    lines.append("")
    lines.append(f"largest decoupling at which every corner trims within {BUDGET_PCT:g} %: "
                 + (f"{limit} pF" if limit else "none") + f" (nildar.trim.CDEC_LIMIT_PF = {trim.CDEC_LIMIT_PF:g} pF)")
    text = "\n".join(lines) + "\n"
    (out / "table.md").write_text(text)
    print(text, end="")
    return 0 if limit else 1


if __name__ == "__main__":
    sys.exit(main())
