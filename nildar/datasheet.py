"""The datasheet's electrical characteristics, from signoff's spec/table.md and spec/values.csv."""
import argparse
import csv
import itertools
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from nildar.lef import LefError, read_macro

MARKER = "<!-- electrical characteristics -->"
CONFIG = "signoff/nildar.toml"
CORE_CONFIG = "signoff/nildar_core.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
TRANSISTORS = "transistors: detector, driver, clamp and reverse diode extracted"
MACRO_CONFIG = "signoff/nildar_macro.toml"
VARIANT_CONFIG = "signoff/nildar_3v3.toml"
VARIANT_CORE_CONFIG = "signoff/nildar_3v3_core.toml"
VARIANT_MACRO_CONFIG = "signoff/nildar_3v3_macro.toml"
VARIANT_MARKER = "<!-- variant characteristics -->"
VARIANT_PINS = "<!-- variant pin table -->"
LEAVES = ("rc_detector", "driver", "clamp", "rdiode")

# Where a row's figures come from, by configuration name and bench (the figure's part before the
# dot); the first line that matches wins, "*" matches anything.
SOURCES = (
    ("nildar_macro", "*", "extracted macro"),       # the top cell, drawn and extracted whole
    ("nildar_3v3_macro", "*", "extracted macro"),
    ("nildar_core", "*", "extracted cells"),        # the three drawn cells alone, extracted
    ("nildar_3v3_core", "*", "extracted cells"),
    ("*", "model", "model"),                        # the Python model
    ("*", "*", TRANSISTORS),                        # the macro: every cell extracted in every bench
)


def drawn_leaves(config_name):
    """The leaves that a macro's configuration must draw for its rows to be the transistors': the
    configuration's name is its macro's."""
    return {f"{config_name}_{leaf}" for leaf in LEAVES}


class DatasheetError(Exception):
    """The inputs cannot give the table."""


def source(config_name, bench):
    for name, bench_key, label in SOURCES:
        if name in ("*", config_name) and bench_key in ("*", bench):
            return label
    raise DatasheetError(f"no source for {config_name}:{bench}")


def number(text):
    """A finite float from text; None where text is not one."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def at_key(value):
    """An `at` value as the config and values.csv both spell it: a number, or the text."""
    parsed = number(str(value))
    return parsed if parsed is not None else str(value)


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the configuration ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def load_config(path, root=None):
    """The configuration with its includes (paths from the project's root: `root`, or the working
    folder): name, corners {name: corner}, rows (includes' first), benches, drawn cells."""
    config = {"path": str(path), "name": Path(path).stem, "corners": {}, "rows": [], "benches": set(),
              "drawn": set()}

    def add(file, seen):
        if file in seen:
            raise DatasheetError(f"{file}: included twice")
        seen.add(file)
        data = read_toml(file)
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            add(include if root is None else str(Path(root) / include), seen)
        if "name" in data and file == str(path):
            config["name"] = data["name"]
        for corner in data.get("corner", []):
            if corner["name"] in config["corners"]:
                raise DatasheetError(f"{file}: corner {corner['name']} given twice")
            config["corners"][corner["name"]] = corner
        config["rows"] += data.get("spec", [])
        config["benches"] |= {bench["name"] for bench in data.get("bench", [])}
        config["drawn"] |= {cell["name"] for cell in data.get("cell", []) if "layout" in cell}
        if "layout" in data.get("library", {}):
            config["drawn"] |= set(data["library"].get("cells", []))

    add(str(path), set())
    names = [row["name"] for row in config["rows"]]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a [[spec]] row name is given twice")
    return config


def read_values(specdir):
    """values.csv as {row: [(where, value, unit, netlist)]}."""
    path = Path(specdir) / "values.csv"
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line must be {','.join(VALUES_HEADER)}")
    values, seen = {}, set()
    for lineno, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise DatasheetError(f"{path}:{lineno}: cannot parse {','.join(line)!r} "
                                 f"(needs {len(VALUES_HEADER)} fields: {','.join(VALUES_HEADER)})")
        row, where, text, unit, netlist = line
        value = number(text)
        if value is None:
            raise DatasheetError(f"{path}:{lineno}: {row} at {where}: value {text!r} is not a number")
        if (row, where) in seen:
            raise DatasheetError(f"{path}:{lineno}: {row} at {where} is given twice")
        seen.add((row, where))
        values.setdefault(row, []).append((where, value, unit, netlist))
    return values


def read_table(specdir):
    """table.md as {row text: {column: cell}}."""
    path = Path(specdir) / "table.md"
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None

    def cells(line, lineno):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}:{lineno}: not a table line: {line!r}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or cells(lines[0], 1) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the first line must be the header | {' | '.join(TABLE_HEADER)} |")
    table = {}
    for lineno, line in enumerate(lines[2:], start=3):
        row = cells(line, lineno)
        if len(row) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{lineno}: {len(row)} cells, the header has {len(TABLE_HEADER)}")
        entry = dict(zip(TABLE_HEADER, row))
        if entry["Row"] in table:
            raise DatasheetError(f"{path}:{lineno}: row {entry['Row']!r} is printed twice")
        table[entry["Row"]] = entry
    return table


def parse_where(where, row, corners):
    """'ff_hot cdec_pf=20 itlp=1.33' or 'tt sample 3' -> (corner, {at: value}, sample)."""
    tokens = where.split()
    if not tokens or tokens[0] not in corners:
        raise DatasheetError(f"values.csv: {row} at {where!r}: no corner of the configuration")
    at, sample, rest = {}, None, tokens[1:]
    while rest:
        token = rest.pop(0)
        if token == "sample" and rest and rest[0].isdigit() and sample is None:
            sample = int(rest.pop(0))
        elif token.count("=") == 1 and token.split("=")[0] and token.split("=")[1]:
            key, value = token.split("=")
            at[key] = at_key(value)
        else:
            raise DatasheetError(f"values.csv: {row} at {where!r}: cannot parse {token!r}")
    return tokens[0], at, sample


def expected_runs(spec, corners):
    """Every (corner, at, sample) that signoff runs for a row."""
    samples = spec.get("samples")
    if "corners" in spec:
        row_corners = spec["corners"]
    else:
        row_corners = ["tt"] if samples else list(corners)
    unknown = [name for name in row_corners if name not in corners]
    if unknown:
        raise DatasheetError(f"{spec['name']}: corners {unknown} are not the configuration's")
    at = spec.get("at", {})
    keys = sorted(at)
    lists = [[at_key(v) for v in (at[k] if isinstance(at[k], list) else [at[k]])] for k in keys]
    combos = [tuple(zip(keys, combo)) for combo in itertools.product(*lists)]
    return {(corner, combo, sample) for corner in row_corners for combo in combos
            for sample in (range(1, samples + 1) if samples else [None])}


def worst(values, spec):
    """The value nearest the row's limit: the greatest against a max, the least against a min."""
    lo, hi = spec.get("min"), spec.get("max")
    if hi is not None and lo is None:
        return max(values)
    if lo is not None and hi is None:
        return min(values)
    if lo is not None and hi is not None:
        return min(values, key=lambda v: min(v - lo, hi - v))
    return None


def value_text(value):
    """An `at` value as the table prints it: 20, 1.33, 2 (for 2.0), or the text."""
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


def runs_text(runs, shown=4):
    """The first few (corner, at, sample) runs, as values.csv spells them."""
    texts = sorted(" ".join([corner] + [f"{k}={value_text(v)}" for k, v in at]
                            + ([f"sample {sample}"] if sample else [])) for corner, at, sample in runs)
    return ", ".join(texts[:shown]) + (", ..." if len(texts) > shown else "")


def fmt(value):
    return "-" if value is None else f"{value:.4g}"


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    parts = ([f">= {lo:g}"] if lo is not None else []) + ([f"<= {hi:g}"] if hi is not None else [])
    return " and ".join(parts) if parts else "none (printed)"


def check_table_limit(spec, entry, where):
    """table.md's limit cell must name the config's limits (a table from another config fails)."""
    for word, key in (("at least", "min"), ("at most", "max")):
        match = re.search(word + r" ([-+0-9.eE]+)", entry["Limit"])
        printed, wanted = (number(match.group(1)) if match else None), spec.get(key)
        if (printed is None) != (wanted is None) or (wanted is not None and not math.isclose(printed, wanted)):
            raise DatasheetError(f"{where}: {spec['name']}: table.md's limit {entry['Limit']!r} is not "
                                 f"the configuration's ({limit_text(spec)})")


def characterise(spec, config, entries, entry, specdir):
    """One line of the table for one [[spec]] row (its included limits file's rows come first):

        min, max   least and greatest value over the row's corners, `at` values and mismatch samples
        typ        the tt corner's nominal value; the mean of its samples where the row has samples;
                   the worst over the row's `at` values where it has several (and the cell says so)
        status     met / unmet / not measured; stretch rows: stretch, with met, unmet or no limit
    """
    name, corners = spec["name"], config["corners"]
    where_file = Path(specdir) / "table.md"
    if "statistic" in spec:
        raise DatasheetError(f"{name}: a row with a statistic ({spec['statistic']}) is not handled")
    bench = spec["figure"].split(".")[0]
    label = source(config["name"], bench)
    if entry is None:
        raise DatasheetError(f"{where_file}: row {name} ({spec.get('about', name)!r}) is not printed")
    check_table_limit(spec, entry, where_file)
    line = {"name": name, "about": spec.get("about", name), "unit": spec.get("unit", ""),
            "limit": limit_text(spec), "source": label, "min": None, "typ": None, "typ_note": "",
            "max": None, "condition": condition(spec, config)}
    stretch = spec.get("stretch", False)
    if not entries:
        if entry["Status"] != "not measured":
            raise DatasheetError(f"{name}: absent from {Path(specdir) / 'values.csv'} but table.md "
                                 f"prints it as {entry['Status']!r}, not as 'not measured'")
        line["status"] = "stretch, not measured" if stretch else "not measured"
        return line
    if entry["Status"] == "not measured":
        raise DatasheetError(f"{name}: table.md prints it as not measured, but values.csv holds it")
    if bench != "model" and bench not in config["benches"]:
        raise DatasheetError(f"{name}: figure {spec['figure']} names no bench of {config['path']}, "
                             f"so its source is unknown")
    missing = drawn_leaves(config["name"]) - config["drawn"]
    if label == TRANSISTORS and missing:
        raise DatasheetError(f"{name}: {config['path']} does not draw {', '.join(sorted(missing))}, "
                             f"so the row is not '{TRANSISTORS}'")
    runs = {}
    for where, value, unit, netlist in entries:
        if spec.get("unit") and unit != spec["unit"]:
            raise DatasheetError(f"values.csv: {name} at {where}: unit {unit!r}, the row's is {spec['unit']!r}")
        allowed = ("layout", "configured") if label == TRANSISTORS else ("layout",)
        if label != "model" and netlist not in allowed:
            raise DatasheetError(f"values.csv: {name} at {where}: netlist {netlist!r}, not the extracted layout")
        corner, at, sample = parse_where(where, name, corners)
        run = (corner, tuple(sorted(at.items())), sample)
        if run in runs:
            raise DatasheetError(f"values.csv: {name} at {where}: the same run is given twice")
        runs[run] = value
    expected = expected_runs(spec, corners)
    missing, extra = expected - set(runs), set(runs) - expected
    if missing or extra:
        parts = [f"{len(missing)} runs missing ({runs_text(missing)})"] if missing else []
        parts += [f"{len(extra)} runs that the row does not have ({runs_text(extra)})"] if extra else []
        raise DatasheetError(f"{Path(specdir) / 'values.csv'}: {name}: " + "; ".join(parts))
    values = list(runs.values())
    line["min"], line["max"] = min(values), max(values)
    for column, mine in (("Least", line["min"]), ("Greatest", line["max"])):
        printed = number(entry[column])
        if printed is None or not math.isclose(printed, mine, rel_tol=1e-3, abs_tol=1e-12):
            raise DatasheetError(f"{name}: table.md's {column.lower()} {entry[column]!r} is not values.csv's "
                                 f"{mine:g}: the two files are not from one run")
    typicals = {}
    for (corner, combo, sample), value in runs.items():
        if corner == "tt":
            typicals.setdefault(combo, []).append(value)
    if typicals:
        means = {combo: sum(v) / len(v) for combo, v in typicals.items()}
        notes = [f"mean of {spec['samples']} samples"] if spec.get("samples") else []
        if len(means) > 1:
            pick = worst(list(means.values()), spec)
            if pick is None:
                raise DatasheetError(f"{name}: several `at` values and no limit: no worst to print as typical")
            combo = next(c for c, v in means.items() if v == pick)
            varying = [k for k in sorted(spec.get("at", {})) if isinstance(spec["at"][k], list)]
            notes.append("worst, at " + ", ".join(f"{k} = {value_text(v)}" for k, v in combo if k in varying))
        else:
            pick = next(iter(means.values()))
        line["typ"], line["typ_note"] = pick, "; ".join(notes)
    met = all((spec.get("min") is None or v >= spec["min"]) and (spec.get("max") is None or v <= spec["max"])
              for v in values)
    signoff_met = entry["Status"].startswith("met") or entry["Status"].startswith("measured")
    if signoff_met and not met:
        raise DatasheetError(f"{name}: table.md says {entry['Status']!r}, but values.csv holds a value "
                             f"beyond {limit_text(spec)}: the two files are not from one run")
    verdict = "met" if met and signoff_met else "unmet"
    if "min" not in spec and "max" not in spec:
        verdict = "no limit"
    line["status"] = f"stretch, {verdict}" if stretch else verdict
    if verdict == "no limit" and not stretch:
        line["status"] = "printed"
    return line


def condition(spec, config):
    """The row's about text, its `at` values, corners and samples."""
    parts = [spec.get("about", spec["name"]).rstrip(".")]
    at = spec.get("at", {})
    if at:
        parts.append("at " + ", ".join(
            f"{k} = " + " and ".join(value_text(v) for v in (at[k] if isinstance(at[k], list) else [at[k]]))
            for k in sorted(at)))
    if "corners" in spec:
        parts.append(("corner " if len(spec["corners"]) == 1 else "corners ") + ", ".join(spec["corners"]))
    elif spec.get("samples"):
        parts.append("corner tt")
    else:
        parts.append(f"all {len(config['corners'])} corners")
    if spec.get("samples"):
        parts.append(f"{spec['samples']} mismatch samples at each")
    return "; ".join(parts)


def corner_text(corner):
    parts = [corner.get("process", "process ?")]
    parts += [f"{corner[key]:g} {unit}" for key, unit in (("vdd", "V"), ("temp", "C")) if key in corner]
    parts += [f"{key} {corner[key]}" for key in ("res", "cap") if key in corner]
    parts += [f"{key} = {value}" for key, value in corner.get("params", {}).items()]
    return f"{corner['name']} ({', '.join(parts)})"


def build(specdirs_configs):
    """[(specdir, config path)] -> (lines, corners): every row of each configuration, checked."""
    lines, corners = [], {}
    for specdir, config_path in specdirs_configs:
        if not Path(specdir).is_dir():
            raise DatasheetError(f"{specdir}: no such spec folder")
        config = load_config(config_path)
        values, table = read_values(specdir), read_table(specdir)
        by_text = {}
        for spec in config["rows"]:
            text = spec.get("about", spec["name"])
            if text in by_text:
                raise DatasheetError(f"{config_path}: rows {by_text[text]['name']} and {spec['name']} "
                                     f"share one about text, so table.md cannot tell them apart")
            by_text[text] = spec
        for text in table:
            if text not in by_text:
                raise DatasheetError(f"{Path(specdir) / 'table.md'}: row {text!r} is not a row of {config_path}")
        names = {spec["name"] for spec in config["rows"]}
        for row in values:
            if row not in names:
                raise DatasheetError(f"{Path(specdir) / 'values.csv'}: row {row} is not a row of {config_path}")
        for name, corner in config["corners"].items():
            if name in corners and corners[name] != corner:
                raise DatasheetError(f"{config_path}: corner {name} differs from another configuration's")
            corners[name] = corner
        for spec in config["rows"]:
            entry = table.get(spec.get("about", spec["name"]))
            lines.append(characterise(spec, config, values.get(spec["name"], []), entry, specdir))
    return lines, corners


def render(lines, corners, read, title="## Electrical characteristics"):
    """The generated section: heading, what it was made from, the table, the corners."""
    cell = lambda text: str(text).replace("|", "/")
    out = [title, "",
           "Generated from " + "; ".join(f"{specdir}/table.md and values.csv (configuration {config})"
                                         for specdir, config in read) + ". "
           "Min and max are the least and greatest value over the row's corners, `at` values and "
           "mismatch samples; typ is the tt corner's nominal value (the mean of its samples, or the worst "
           "of its `at` values, where the cell says so); - where the row does not run at tt. "
           "Source: model, the Python model; transistors, the macro's three cells each extracted "
           "(capacitance only) in every bench, the clamp's identical fingers merged into one instance "
           "(nildar.merge); extracted cells, a drawn cell alone; extracted macro, "
           "the top cell drawn and extracted whole.", "",
           "| Row | Condition | Min | Typ | Max | Limit | Unit | Status | Source |",
           "|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        typ = fmt(line["typ"]) + (f" ({line['typ_note']})" if line["typ_note"] else "")
        out.append("| " + " | ".join(cell(c) for c in (
            line["name"], line["condition"], fmt(line["min"]), typ, fmt(line["max"]), line["limit"],
            line["unit"], line["status"], line["source"])) + " |")
    out += ["", "Corners: " + "; ".join(corner_text(c) for c in corners.values()) + "."]
    return out


def fill(template, section, extra=None):
    """The template's text with its marker lines replaced: MARKER by the section, and each of `extra`'s
    markers by its lines. Each marker must stand exactly once."""
    try:
        text = Path(template).read_text()
    except OSError as error:
        raise DatasheetError(f"{template}: cannot read the template ({error.strerror})") from None
    lines = text.splitlines()
    for marker, block in [(MARKER, section)] + list((extra or {}).items()):
        marks = [i for i, line in enumerate(lines) if line.strip() == marker]
        if len(marks) != 1:
            raise DatasheetError(f"{template}: needs exactly one marker line {marker}, has {len(marks)}")
        i = marks[0]
        lines = lines[:i] + block + lines[i + 1:]
    return "\n".join(lines) + "\n"


# ---- the model's sections: read from the model bench's own run folders (SPECDIR/model/CORNER/model.json)


def read_models(specdir, corners):
    """{corner: the figures that the model bench printed}, from each corner's model.json."""
    out = {}
    for corner in corners:
        path = Path(specdir) / "model" / corner / "model.json"
        try:
            figures = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise DatasheetError(f"{path}: no model figures ({error})") from None
        if not isinstance(figures, dict) or any(number(v) is None for v in figures.values()):
            raise DatasheetError(f"{path}: the model figures are not a table of numbers")
        out[corner] = figures
    return out


def need(figures, name, where):
    if name not in figures:
        raise DatasheetError(f"{where}: the model printed no {name}")
    return float(figures[name])


def strap_table(models):
    """code, the straps and tau at tt (model), with the tt tester's tau(4) on the transistors."""
    tt = models["tt"]
    out = ["| code | TRIM2 | TRIM1 | TRIM0 | R_rc (units of Ru) | tau at tt, 27 C (model, ns) | on-time, rail held at 2.5 V (model, us) |",
           "|---|---|---|---|---|---|---|"]
    for code in range(8):
        bits = ["VDD" if code >> b & 1 else "VSS" for b in (2, 1, 0)]
        out.append(f"| {code} | " + " | ".join(bits) + f" | {17 - code} | {fmt(need(tt, f'tau_code{code}_ns', 'tt'))} | "
                   f"{fmt(need(tt, f'on_time_code{code}_us', 'tt'))} |")
    out += ["", f"On the transistors at tt, the tester's tau(4) on the macro's TRIG is "
                f"{fmt(need(tt, 'tau4_tester_ns', 'tt'))} ns against the model's {fmt(need(tt, 'tau4_27c_ns', 'tt'))} ns; "
                f"tau_g = R_pd x C_G(0.5 V) = {fmt(need(tt, 'tau_g_ns', 'tt'))} ns (model, tt). The on-time follows the "
                "code: once GATE stands above TRIG by M_d's threshold, M_d takes it down with TRIG."]
    return out


def model_table(models, values):
    """The model's figures beside the transistors' at each corner."""
    def transistor(row, where):
        hits = [v for w, v, _, _ in values.get(row, []) if w == where]
        return fmt(hits[0]) if hits else "-"
    out = ["| corner | code | rail at 1.33 A, model (V) | extracted (V) | error (%) | die rail with bus, model (V) | "
           "tau(4) at 27 C, model / tester (ns) | ramp 0 to 1.98 V in 2 us, model / transistors (mA) | "
           "leakage 27 C / 105 C, model (uA) | trimmed tau, worst die (model, %) |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, f in models.items():
        w = lambda name: need(f, name, corner)
        out.append(f"| {corner} | {int(w('code'))} | {fmt(w('rail_model_v'))} | {fmt(w('rail_extracted_v'))} | "
                   f"{fmt(w('rail_err_pct'))} | {fmt(w('rail_model_die_v'))} | {fmt(w('tau4_27c_ns'))} / "
                   f"{fmt(w('tau4_tester_ns'))} | {fmt(w('ramp_model_ma'))} / {transistor('ramp_false_trigger', corner + ' vdd=1.98')} | "
                   f"{fmt(w('leak_27c_ua'))} / {fmt(w('leak_105c_ua'))} | {fmt(w('trim_worst_pct'))} |")
    tt = models["tt"]
    out += ["", f"Leakage against temperature (model, tt, at the corner's 1.8 V): I(T) = I_0 + I_1 exp(-E_a / kT) with "
                f"E_a = {fmt(need(tt, 'leak_ea_ev', 'tt'))} eV; {fmt(need(tt, 'leak_m40c_ua', 'tt'))} uA at -40 C, "
                f"{fmt(need(tt, 'leak_27c_ua', 'tt'))} uA at 27 C, {fmt(need(tt, 'leak_105c_ua', 'tt'))} uA at 105 C; "
                f"the fit misses the block runs at 0 and 70 C by {fmt(need(tt, 'leak_check_err_pct', 'tt'))}% at most. "
                f"The trim view's worst die at tt: res x cap {fmt(need(tt, 'trim_worst_rc', 'tt'))} of nominal, "
                f"{fmt(need(tt, 'trim_worst_temp_c', 'tt'))} C, code {int(need(tt, 'trim_worst_code', 'tt'))}, fit "
                f"{fmt(need(tt, 'trim_worst_fit_pct', 'tt'))}%, mismatch {fmt(need(tt, 'trim_worst_mismatch_sigma', 'tt'))} sigma: "
                f"{fmt(need(tt, 'trim_worst_pct', 'tt'))}% (limit 15%); mean + 3 sigma over 20000 dies "
                f"{fmt(need(tt, 'trim_3sigma_pct', 'tt'))}%; before trim, {fmt(need(tt, 'pretrim_worst_pct', 'tt'))}%."]
    return out


# ---- the pins, from the macro's LEF


def pin_table(path, macro="nildar"):
    """The macro's size and a table of its pins: layer, and each pin's span in the macro's um."""
    try:
        (width, height), pins = read_macro(Path(path).read_text(), macro)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the LEF ({error.strerror})") from None
    except LefError as error:
        raise DatasheetError(f"{path}: {error}") from None
    out = [f"The macro {macro} is {width:g} x {height:g} um ({width * height:.0f} um2), origin at its "
           f"lower left corner; pins from {path}.", "",
           "| pin | layer | x from (um) | x to (um) | y from (um) | y to (um) |", "|---|---|---|---|---|---|"]
    for pin in pins:
        x1, y1, x2, y2 = pin.span()
        out.append(f"| {pin.name} | {', '.join(pin.layers())} | {x1:g} | {x2:g} | {y1:g} | {y2:g} |")
    return out


def main(argv=None):
    """python3 -m nildar.datasheet SPECDIR [CORE_SPECDIR] --template doc/datasheet.in.md --out doc/datasheet.md

    SPECDIR is the spec folder of `signoff run signoff/nildar.toml` (build/signoff/nildar/spec),
    CORE_SPECDIR that of signoff/nildar_core.toml. The template's marker lines are replaced by the
    tables. A missing folder or file, a row that values.csv lacks and table.md does not print as
    "not measured", a line that does not parse, a value that is not a number, a corner or `at` value
    that the row does not run, or a missing marker exits 1 without writing."""
    parser = argparse.ArgumentParser(prog="python3 -m nildar.datasheet", description=__doc__.split("\n")[0])
    parser.add_argument("specdir", help="spec folder of signoff's run of --config")
    parser.add_argument("core_specdir", nargs="?", help="spec folder of signoff's run of --core-config")
    parser.add_argument("macro_specdir", nargs="?", help="spec folder of signoff's run of --macro-config")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--core-config", default=CORE_CONFIG)
    parser.add_argument("--macro-config", default=MACRO_CONFIG)
    parser.add_argument("--lef", help="the macro's LEF, for the pin table (build/layout/nildar.lef)")
    parser.add_argument("--variant", help="spec folder of signoff's run of --variant-config, for its own section")
    parser.add_argument("--variant-config", default=VARIANT_CONFIG)
    parser.add_argument("--variant-core", help="spec folder of signoff's run of --variant-core-config")
    parser.add_argument("--variant-core-config", default=VARIANT_CORE_CONFIG)
    parser.add_argument("--variant-macro", help="spec folder of signoff's run of --variant-macro-config")
    parser.add_argument("--variant-macro-config", default=VARIANT_MACRO_CONFIG)
    parser.add_argument("--variant-lef", help="the variant's LEF, for its pin table (build/layout/nildar_3v3.lef)")
    parser.add_argument("--template", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--run", required=True, help="the run that made the spec folders, named in the datasheet")
    args = parser.parse_args(argv)
    read = [(args.specdir.rstrip("/"), args.config)]
    if args.core_specdir:
        read.append((args.core_specdir.rstrip("/"), args.core_config))
    if args.macro_specdir:
        read.append((args.macro_specdir.rstrip("/"), args.macro_config))
    try:
        lines, corners = build(read)
        section = render(lines, corners, read)
        if not args.core_specdir:
            section += ["", f"The drawn cells' rows ({args.core_config}) were not read: no CORE_SPECDIR."]
        if not args.macro_specdir:
            section += ["", f"The drawn macro's rows ({args.macro_config}) were not read: no MACRO_SPECDIR."]
        folders = " and ".join(specdir for specdir, _ in read)
        head = (f"<!-- Generated by nildar/datasheet.py from {args.template} and signoff's spec/table.md and "
                f"spec/values.csv in {folders}. Do not edit by hand: edit the template and rerun. -->")
        models = read_models(args.specdir, list(corners))
        extra = {"<!-- run -->": [f"Figures from: {args.run} (spec folders {folders})."],
                 "<!-- strap table -->": strap_table(models),
                 "<!-- model table -->": model_table(models, read_values(args.specdir))}
        if args.lef:
            extra["<!-- pin table -->"] = pin_table(args.lef)
        extra[VARIANT_MARKER] = [f"The variant's rows ({args.variant_config}) were not read: no --variant."]
        extra[VARIANT_PINS] = [f"The variant's pins were not read: no --variant-lef."]
        if args.variant_lef:
            extra[VARIANT_PINS] = pin_table(args.variant_lef, macro=load_config(args.variant_config)["name"])
        if args.variant:
            variant = [(args.variant.rstrip("/"), args.variant_config)]
            if args.variant_core:
                variant.append((args.variant_core.rstrip("/"), args.variant_core_config))
            if args.variant_macro:
                variant.append((args.variant_macro.rstrip("/"), args.variant_macro_config))
            variant_lines, variant_corners = build(variant)
            extra[VARIANT_MARKER] = render(variant_lines, variant_corners, variant,
                                           f"### Electrical characteristics of {load_config(args.variant_config)['name']}")
            if not args.variant_core:
                extra[VARIANT_MARKER] += ["", f"The drawn cells' rows ({args.variant_core_config}) were not read: no --variant-core."]
            if not args.variant_macro:
                extra[VARIANT_MARKER] += ["", f"The drawn macro's rows ({args.variant_macro_config}) were not read: no --variant-macro."]
            lines = lines + variant_lines
            folders += "".join(f" and {specdir}" for specdir, _ in variant)
        text = head + "\n" + fill(args.template, section, extra)
        Path(args.out).write_text(text)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"datasheet: {args.out}: cannot write ({error.strerror})", file=sys.stderr)
        return 1
    print(f"datasheet: {args.out}: {len(lines)} rows from {len(read)} spec folders")
    return 0


if __name__ == "__main__":
    sys.exit(main())
