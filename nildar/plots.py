"""The datasheet's plots from the transistor runs: small PNGs (640 x 400 px, under 80 kB)."""
import argparse
import csv
import json
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (after the backend is chosen)
import numpy as np  # noqa: E402

from nildar import measure  # noqa: E402

SIZE_IN, DPI = (6.4, 4.0), 100
MAX_BYTES = 80_000
TAU_TARGET_NS = 300.0
TAU_TRIM_MAX_PCT = 15.0
# each macro's rail limit, the TLP line's hold voltage above 50 ohm x itlp, and its plots' name suffix
MACROS = {"nildar": (4.0, 4.0, ""), "nildar_3v3": (6.0, 6.0, "_3v3")}
FAST_NS = 30.0
CELL_WORDS = {"rc_detector": "detector", "rdiode": "reverse diode"}
MACRO_PREFIX = re.compile(r"^nildar(_3v3)?_")
CODE_LINE = re.compile(r"^code = (\S+)$", re.M)
RUN_CODE = re.compile(r"^Circuit: \* \w+: .*, code (\d)\s*$", re.M)
FOLDER = re.compile(r"^(?P<corner>[a-z]\w*?)(?:_sample_(?P<sample>\d+))?$")
WHERE = re.compile(r"^(?P<corner>[a-z]\w*)(?: sample (?P<sample>\d+))?$")


class PlotError(Exception):
    """An input cannot give the plot."""


@dataclass
class Run:
    """One run folder of a bench at one corner: what the caption and the plot need."""
    folder: Path
    corner: str
    code: int
    netlists: str
    t: np.ndarray
    ys: list


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None


def corner_of(folder):
    """The corner and the row's `at` as signoff wrote them on header.spice's first line ('* tt t_obs_us=4')."""
    first = read_text(Path(folder) / "header.spice").splitlines()[:1]
    words = first[0].split() if first else []
    if len(words) < 2 or words[0] != "*" or not re.fullmatch(r"[a-z]\w*", words[1]):
        raise PlotError(f"{folder}/header.spice: the first line does not name a corner")
    return " ".join(words[1:])


def code_of(folder):
    """The code that nildar.trimrun picked (its 'code = N' line in command.log), 0..7.

    When the run folder holds trim/run.log, the deck that ran there must say the same code."""
    folder = Path(folder)
    found = CODE_LINE.findall(read_text(folder / "command.log"))
    if len(found) != 1 or not re.fullmatch(r"[0-7]", found[0]):
        raise PlotError(f"{folder}/command.log: {len(found)} 'code = N' lines ({', '.join(found) or 'none'}); "
                        "one code 0..7 is needed")
    code = int(found[0])
    ran = folder / "trim" / "run.log"
    if ran.exists():
        in_run = RUN_CODE.findall(read_text(ran))
        if in_run != [str(code)]:
            raise PlotError(f"{ran}: the deck ran at code {', '.join(in_run) or '(none named)'}, "
                            f"command.log says {code}")
    return code


def netlists_of(folder):
    """'driver and clamp extracted, detector schematic' from the cells.spice that signoff wrote for the run."""
    path = Path(folder) / "cells.spice"
    kinds, inside = {}, False
    for line in read_text(path).splitlines():
        low = line.strip().lower()
        inside = (inside or low.startswith(".subckt")) and not low.startswith(".ends")
        m = None if inside else re.fullmatch(r"\* (\w+)(, extracted by (?:Magic|the project))?", line.strip())
        if m:
            block = MACRO_PREFIX.sub("", m[1])
            # a project's own extraction repeats its cell's name on a line of its own: extracted wins
            if m[2]:
                kinds[CELL_WORDS.get(block, block)] = "extracted"
            else:
                kinds.setdefault(CELL_WORDS.get(block, block), "schematic")
    extracted = [cell for cell, kind in kinds.items() if kind == "extracted"]
    schematic = [cell for cell, kind in kinds.items() if kind == "schematic"]
    if not extracted + schematic:
        raise PlotError(f"{path}: names no cell ('* CELL' or '* CELL, extracted by Magic' lines)")
    parts = [f"{words(cells)} {kind}" for cells, kind in ((extracted, "extracted"), (schematic, "schematic")) if cells]
    return ", ".join(parts)


def words(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def read_run(folder, trace, columns):
    """A trimmed run's folder and its trace (time and `columns` vectors) from the pass at the picked code."""
    folder = Path(folder)
    try:
        t, ys = measure.read_wrdata(folder / "trim" / trace, columns)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    return Run(folder, corner_of(folder), code_of(folder), netlists_of(folder), t, ys)


def hbm_run(folder, t_obs_us=4.0):
    """Time, rail, GATE (to the die's VSS) and i(vgnd) of an hbm run; the trace must cover the observation window."""
    run = read_run(folder, "hbm_trace.txt", 3)
    if run.t[-1] < t_obs_us * 1e-6:
        raise PlotError(f"{run.folder}/trim/hbm_trace.txt ends at {run.t[-1] * 1e6:.3g} us, "
                        f"before the {t_obs_us:g} us window: a run at t_obs_us={t_obs_us:g} is needed")
    return run


def ramp_run(folder):
    """Time, rail and macro current of a ramp run."""
    return read_run(folder, "ramp_trace.txt", 2)


def peak(t, y, stop=None):
    """(largest y, its time) up to `stop` (default: the whole trace)."""
    keep = t <= (t[-1] if stop is None else stop)
    k = int(np.argmax(np.where(keep, y, -np.inf)))
    return float(y[k]), float(t[k])


def when(t):
    """A time for a label: ns below 1 us, else us."""
    return f"{t * 1e9:.3g} ns" if t < 1e-6 else f"{t * 1e6:.3g} us"


def figure(caption):
    fig = plt.figure(figsize=SIZE_IN, dpi=DPI)
    fig.text(0.01, 0.01, "\n".join(textwrap.wrap(caption, 125)), fontsize=6.5, va="bottom", color="0.3")
    return fig


def caption(run_name, folder, where, netlists):
    """The run (the caller's name for it, e.g. the commit), the folder read, the corner, and the netlists
    that the run's cells.spice names."""
    return f"{run_name}; read {folder}; {where}; transistors: {netlists}"


def save(fig, out_dir, name):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.png"
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, above {MAX_BYTES}")
    return path


def plot_hbm(folder, run_name, out_dir, t_obs_us=4.0, macro="nildar"):
    """Rail and GATE (both to the die's VSS) of an hbm run folder (header.spice, command.log, cells.spice
    and trim/hbm_trace.txt), in two panels on one voltage axis: the first FAST_NS of the discharge in ns,
    then the whole t_obs in us."""
    limit, _, suffix = MACROS[macro]
    run = hbm_run(folder, t_obs_us)
    rail, gate, _ = run.ys
    v_pk, t_pk = peak(run.t, rail, t_obs_us * 1e-6)
    fig = figure(caption(run_name, run.folder, f"corner {run.corner}", run.netlists))
    fast = fig.add_axes([0.09, 0.2, 0.22, 0.6])
    slow = fig.add_axes([0.35, 0.2, 0.61, 0.6], sharey=fast)
    top = 1.25 * max(v_pk, float(np.max(gate[run.t <= t_obs_us * 1e-6])), limit)
    for ax, scale, stop, unit in ((fast, 1e9, FAST_NS * 1e-9, "ns"), (slow, 1e6, t_obs_us * 1e-6, "us")):
        keep = run.t <= stop
        ax.plot(run.t[keep] * scale, rail[keep], color="tab:red", lw=1.2, label="rail, v(vdd_die) - v(vss_die)")
        ax.plot(run.t[keep] * scale, gate[keep], color="tab:blue", lw=1.2,
                label="clamp GATE, v(xdut.gate) - v(vss_die)")
        ax.axhline(limit, color="0.4", ls="--", lw=0.8)
        ax.set_xlim(0, stop * scale)
        ax.set_ylim(0, top)
        ax.set_xlabel(f"time ({unit})")
        ax.grid(alpha=0.3)
    slow.tick_params(labelleft=False)
    fast.set_ylabel("voltage (V)")
    slow.text(0.98 * t_obs_us, limit, f"limit {limit:g} V", fontsize=7, va="bottom", ha="right", color="0.3")
    ax, scale = (fast, 1e9) if t_pk <= FAST_NS * 1e-9 else (slow, 1e6)
    ax.plot([t_pk * scale], [v_pk], "o", color="tab:red", ms=4)
    right = t_pk * scale > ax.get_xlim()[1] / 2
    ax.annotate(f"peak {v_pk:.2f} V\nat {when(t_pk)}", (t_pk * scale, v_pk), xytext=(-8 if right else 8, 6),
                textcoords="offset points", fontsize=8, ha="right" if right else "left")
    fig.legend(*fast.get_legend_handles_labels(), fontsize=8, loc="upper center", ncol=2,
               bbox_to_anchor=(0.5, 0.915), frameon=False)
    fig.suptitle(f"{macro}: 2 kV HBM into the unpowered rail, after trim (code {run.code})", fontsize=10, y=0.985)
    return save(fig, out_dir, "hbm" + suffix)


def plot_ramp(folder, run_name, out_dir, macro="nildar"):
    """Macro current (uA) and rail against time, from a ramp run folder (trim/ramp_trace.txt)."""
    run = ramp_run(folder)
    rail, i_macro = run.ys
    t_us, i_ua = run.t * 1e6, i_macro * 1e6
    i_pk, t_pk = peak(run.t, i_ua)
    fig = figure(caption(run_name, run.folder, f"corner {run.corner}", run.netlists))
    ax = fig.add_axes([0.1, 0.2, 0.8, 0.7])
    ax.plot(t_us, i_ua, color="tab:purple", lw=1.2, label="macro current, i(Vmacro)")
    ax.plot([t_pk * 1e6], [i_pk], "o", color="tab:purple", ms=4)
    right = t_pk > (run.t[0] + run.t[-1]) / 2
    ax.annotate(f"peak {i_pk:.3g} uA at {when(t_pk)}", (t_pk * 1e6, i_pk), xytext=(-8 if right else 8, 8),
                textcoords="offset points", fontsize=8, ha="right" if right else "left")
    ax.set_xlim(t_us[0], t_us[-1])
    ax.set_ylim(min(0.0, 1.1 * float(np.min(i_ua))), 1.45 * max(i_pk, 1e-3))
    ax.set_xlabel("time (us)")
    ax.set_ylabel("macro current (uA)")
    ax.grid(alpha=0.3)
    rx = ax.twinx()
    rx.plot(t_us, rail, color="tab:red", lw=1.0, ls="--", label="rail, v(vdd_die) - v(vss_die)")
    rx.set_ylabel("rail (V)")
    rx.set_ylim(0, 1.2 * max(float(np.max(rail)), 0.1))
    lines = ax.get_lines()[:1] + rx.get_lines()
    ax.legend(lines, [line.get_label() for line in lines], fontsize=8, loc="upper left")
    ax.set_title(f"{macro}: power-up ramp of 2 us, after trim (code {run.code})", fontsize=10)
    return save(fig, out_dir, "ramp" + MACROS[macro][2])


def read_values(spec):
    """values.csv of a sign-off spec folder: a list of (row, corner, sample or None, value, unit)."""
    path = Path(spec) / "values.csv"
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    need = {"row", "where", "value", "unit"}
    if not need <= set(reader.fieldnames or ()):
        raise PlotError(f"{path}: the header lacks {', '.join(sorted(need - set(reader.fieldnames or ())))}")
    out = []
    for n, rec in enumerate(reader, start=2):
        try:
            value = float(rec["value"])
        except (TypeError, ValueError):
            raise PlotError(f"{path}:{n}: value {rec['value']!r} is not a number") from None
        out.append((rec["row"], rec["where"], value, rec["unit"]))
    return out


def row(values, name, unit, path):
    """A row's figures, {(corner, sample): value}, in the file's order; the row must be there."""
    out = {}
    for rname, where, value, runit in values:
        if rname != name:
            continue
        m = WHERE.fullmatch(where)
        if not m:
            raise PlotError(f"{path}: row {name} where {where!r} is not 'CORNER' or 'CORNER sample N'")
        if runit != unit:
            raise PlotError(f"{path}: row {name} is in {runit!r}, not {unit}")
        out[(m["corner"], int(m["sample"]) if m["sample"] else None)] = value
    if not out:
        raise PlotError(f"{path}: no row {name}")
    return out


def trim_codes(spec):
    """{(corner, sample or None): code} for every run folder of the trim bench in the spec folder."""
    base = Path(spec) / "trim"
    if not base.is_dir():
        raise PlotError(f"{base}: no trim bench in the spec folder")
    codes = {}
    for folder in sorted(p for p in base.iterdir() if p.is_dir()):
        m = FOLDER.fullmatch(folder.name)
        if not m:
            raise PlotError(f"{folder}: not a CORNER or CORNER_sample_N run folder")
        codes[(m["corner"], int(m["sample"]) if m["sample"] else None)] = code_of(folder)
    if not codes:
        raise PlotError(f"{base}: no run folders")
    return codes


@dataclass
class TauCode:
    corners: list
    tau4_ns: dict       # rc_tau_code4, by corner
    pretrim_pct: dict   # tau_pretrim, by corner
    trim_pct: dict      # tau_trim, by corner: the samples' values
    codes: dict         # by corner: [the corner's own run's code, then the samples']
    netlists: str


def tau_code(spec):
    """The tau_code plot's figures from a sign-off spec folder; every corner of tau_pretrim needs all of them."""
    spec = Path(spec)
    values = read_values(spec)
    path = spec / "values.csv"
    tau4 = row(values, "rc_tau_code4", "ns", path)
    pre = row(values, "tau_pretrim", "%", path)
    post = row(values, "tau_trim", "%", path)
    codes = trim_codes(spec)
    corners = [corner for corner, sample in pre if sample is None]
    data = TauCode(corners, {}, {}, {}, {}, "")
    for corner in corners:
        if (corner, None) not in tau4:
            raise PlotError(f"{path}: no rc_tau_code4 at {corner}")
        if (corner, None) not in codes:
            raise PlotError(f"{spec}/trim/{corner}: no trim run at the corner of tau_pretrim")
        data.tau4_ns[corner] = tau4[(corner, None)]
        data.pretrim_pct[corner] = pre[(corner, None)]
        data.trim_pct[corner] = [v for (c, s), v in post.items() if c == corner]
        data.codes[corner] = [codes[(corner, None)]] + [code for (c, s), code in sorted(
            codes.items(), key=lambda kv: kv[0][1] or 0) if c == corner and s is not None]
    lost = sorted({c for c, _ in post} - set(corners))
    if lost:
        raise PlotError(f"{path}: tau_trim at {', '.join(lost)}, where tau_pretrim has no figure")
    kinds = {netlists_of(spec / "trim" / (c if s is None else f"{c}_sample_{s}")) for c, s in codes}
    if len(kinds) != 1:
        raise PlotError(f"{spec}/trim: the runs used different netlists ({'; '.join(sorted(kinds))})")
    data.netlists = kinds.pop()
    return data


def plot_tau_code(spec, run_name, out_dir):
    """tau's error from 300 ns before trim (tau_pretrim, code 4) and after trim (tau_trim), rc_tau_code4
    under each corner, and the picked code against corner, from a sign-off spec folder (values.csv, and
    trim/FOLDER/command.log checked against trim/FOLDER/trim/run.log)."""
    data = tau_code(spec)
    x = np.arange(len(data.corners))
    sampled = [c for c in data.corners if data.trim_pct[c]]
    where = f"corners {', '.join(data.corners)} (tau_trim's samples at {', '.join(sampled) or 'none'})"
    fig = figure(caption(run_name, Path(spec), where, data.netlists))
    top = fig.add_axes([0.1, 0.52, 0.86, 0.4])
    low = fig.add_axes([0.1, 0.27, 0.86, 0.19], sharex=top)
    top.plot(x, [data.pretrim_pct[c] for c in data.corners], "s", color="tab:red", ms=6,
             label="before trim, code 4 (tau_pretrim)")
    xs = [k for k, c in enumerate(data.corners) for _ in data.trim_pct[c]]
    after = [v for c in data.corners for v in data.trim_pct[c]]
    top.plot(xs, after, "o", color="tab:green", ms=3.5,
             alpha=0.8, label="after trim, mismatch samples (tau_trim)")
    top.axhline(TAU_TRIM_MAX_PCT, color="0.4", ls="--", lw=0.8)
    top.text(x[-1] + 0.45, TAU_TRIM_MAX_PCT, "tau_trim limit", fontsize=7, va="bottom", ha="right", color="0.3")
    top.set_ylabel(f"|tau - {TAU_TARGET_NS:g} ns| (%)", fontsize=9)
    top.set_ylim(0, 1.45 * max(TAU_TRIM_MAX_PCT, *data.pretrim_pct.values(), *after))
    top.grid(alpha=0.3)
    top.tick_params(labelbottom=False)
    top.set_title("RC time constant before and after trim, and the picked code", fontsize=10)
    for k, c in enumerate(data.corners):
        codes = data.codes[c]
        low.plot([k], codes[:1], "D", color="tab:blue", ms=5, label="picked code, the corner's run" if k == 0 else None)
        if codes[1:]:
            low.plot(k + np.linspace(-0.15, 0.15, len(codes) - 1), codes[1:], ".", color="tab:cyan", ms=4,
                     label="picked code, samples" if k == 0 else None)
    low.set_ylim(-0.5, 7.5)
    low.set_yticks(range(0, 8, 2))
    low.set_ylabel("code", fontsize=9)
    low.grid(alpha=0.3)
    handles = top.get_lines()[:2] + low.get_lines()[:2]
    top.legend(handles, [h.get_label() for h in handles], fontsize=7, loc="upper left", ncol=2)
    low.set_xticks(x)
    low.set_xticklabels([f"{c}\ntau(4) {data.tau4_ns[c]:.0f} ns" for c in data.corners], fontsize=7)
    low.set_xlim(-0.5, len(x) - 0.5)
    low.set_xlabel("corner; tau(4): rc_tau_code4, the detector alone at code 4", fontsize=8)
    return save(fig, out_dir, "tau_code")


STYLE = {"ff_hot_rhigh": "--", "ss_cold_rlow": "--"}
CORNER_COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red", "ff_hot_rhigh": "tab:orange",
                  "ss_cold_rlow": "tab:purple"}


def model_of(spec, corner):
    """The model of one corner of a sign-off run, and the code its agreement used."""
    from nildar import blocks, model      # here: the plots of the transistor runs do not need the model
    folder = Path(spec) / "model" / corner
    try:
        figures = json.loads(read_text(folder / "model.json"))
        return model.Model(blocks.load(folder / "blocks" / "blocks.json")), int(figures["rail_model_code"])
    except (ValueError, KeyError, blocks.BlockError, model.ModelError) as error:
        raise PlotError(f"{folder}: no model ({error})") from None


def model_rail(m, code, line_v):
    """The model's rail for a line voltage, or nan where the rail lies outside its block runs (the curve
    is drawn only where the model has runs)."""
    from nildar import model
    try:
        return m.rail_tlp(code, line_v=line_v)[0]
    except model.ModelError:
        return float("nan")


def plot_tlp_iv(spec, run_name, out_dir, more=(), macro="nildar"):
    """Rail against the line's current: extracted points of `spec` (and of the `more` spec folders) and the
    model's curve of each corner, both against the line's set current (the deck's itlp)."""
    limit, hold, suffix = MACROS[macro]
    points = {}
    for folder in (spec, *more):
        for corner, itlp, rail in tlp_rails(folder):
            points.setdefault(corner, []).append((itlp, rail))
    if not points:
        raise PlotError(f"{spec}: no tlp.rail_peak_v rows")
    fig = figure(f"{run_name}; read {', '.join(str(f) for f in (spec, *more))}; points: transistors, every cell "
                 "extracted; curves: the model (nildar/model.py) from the same run's block runs")
    ax = fig.add_axes([0.1, 0.2, 0.85, 0.7])
    currents = np.linspace(0.3, 2.2, 40)
    for corner, pts in sorted(points.items()):
        colour = CORNER_COLOURS.get(corner, "0.3")
        m, code = model_of(spec, corner)
        rails = np.array([model_rail(m, code, 50 * i + hold) for i in currents])
        if np.all(np.isnan(rails)):
            raise PlotError(f"{spec}: the model of {corner} has block runs for none of the currents")
        ax.plot(currents, rails, color=colour, lw=1.1, ls=STYLE.get(corner, "-"), label=f"{corner}, model (code {code})")
        x, y = zip(*sorted(pts))
        ax.plot(x, y, "o", color=colour, ms=4)
    ax.axhline(limit, color="0.4", ls="--", lw=0.8)
    ax.text(0.32, limit, f"limit {limit:g} V", fontsize=7, va="bottom", color="0.3")
    ax.set_xlabel(f"TLP current set by the line, itlp (A): line at 50 ohm x itlp + {hold:g} V")
    ax.set_ylabel("peak rail over 100 ns (V)")
    ax.set_ylim(1.5, limit + 0.3)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper left", ncol=2)
    ax.set_title(f"{macro}: TLP rail, extracted (dots) and model (lines), worse of picked code and 4", fontsize=9)
    return save(fig, out_dir, "tlp_iv" + suffix)


def tlp_rails(spec):
    """(corner, itlp, rail) of every nominal tlp.rail_peak_v value at the fixture's decoupling in values.csv."""
    path = Path(spec) / "values.csv"
    rows = list(csv.DictReader(read_text(path).splitlines()))
    out = []
    for r in rows:
        if r.get("row") not in ("tlp_peak", "tlp_2a", "function_tt", "tlp_iv") or " sample " in r.get("where", ""):
            continue
        words = r["where"].split()
        at = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if "cdec_pf" in at or "itlp" not in at:
            continue
        try:
            out.append((words[0], float(at["itlp"]), float(r["value"])))
        except ValueError:
            raise PlotError(f"{path}: {r['row']} at {r['where']}: {r['value']!r} is not a number") from None
    return sorted(set(out))


def plot_leakage(spec, run_name, out_dir):
    """Supply current against temperature: the model's fit and its block runs at each corner, and the
    transistor rows standby (tt, 27 C) and leak_hot (ff_hot, 105 C)."""
    rows = {(name, where): value for name, where, value, unit in read_values(spec)}
    fig = figure(f"{run_name}; read {spec}; curves: the model's I0 + I1 exp(-Ea/kT) through its block runs "
                 "(dots) at -40, 27 and 105 C, each corner at its own vdd; squares: the rows standby and leak_hot "
                 "(transistors, driver and clamp extracted, detector schematic)")
    ax = fig.add_axes([0.12, 0.2, 0.83, 0.7])
    temps = np.linspace(-40, 105, 60)
    for corner, colour in CORNER_COLOURS.items():
        m, _ = model_of(spec, corner)
        fit = m.leakage_fit()
        ax.semilogy(temps, [m.leakage(t, fit) * 1e6 for t in temps], color=colour, lw=1.1, ls=STYLE.get(corner, "-"),
                    label=f"{corner}, model")
        ax.semilogy(m.leak_t, m.leak_i * 1e6, "o", color=colour, ms=3)
    for (name, corner, temp) in (("standby", "tt", 27.0), ("leak_hot", "ff_hot", 105.0)):
        if (name, corner) not in rows:
            raise PlotError(f"{spec}/values.csv: no {name} at {corner}")
        ax.semilogy([temp], [rows[(name, corner)]], "s", color=CORNER_COLOURS[corner], ms=7, mfc="none",
                     label=f"{name} row ({corner}, {temp:g} C)")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("supply current, idle (uA)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, loc="upper left", ncol=2)
    ax.set_title("Idle supply current against temperature, straps at code 4 (res/cap corners dashed: they coincide)",
                 fontsize=9)
    return save(fig, out_dir, "leakage")


def main(argv=None):
    """python3 -m nildar.plots hbm build/signoff/nildar/spec/hbm/ss_cold_rlow_t_obs_us_4 --run "CI run of 46d5587" --out doc

    A missing, garbled or disagreeing input exits 2: no plot is drawn from part of a run."""
    parser = argparse.ArgumentParser(prog="python3 -m nildar.plots", description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=["hbm", "ramp", "tau_code", "tlp_iv", "leakage"])
    parser.add_argument("folder", help="a run folder of hbm or ramp, or a sign-off spec folder for tau_code")
    parser.add_argument("--run", required=True, help="the run's name for the caption, e.g. the commit")
    parser.add_argument("--out", required=True, help="folder for the PNG")
    parser.add_argument("--more", nargs="*", default=[], help="tlp_iv: more spec folders with extracted tlp points")
    parser.add_argument("--macro", choices=sorted(MACROS), default="nildar", help="hbm, ramp, tlp_iv: the macro's limit")
    args = parser.parse_args(argv)
    plot = {"hbm": plot_hbm, "ramp": plot_ramp, "tau_code": plot_tau_code, "tlp_iv": plot_tlp_iv,
            "leakage": plot_leakage}[args.kind]
    try:
        extra = {"macro": args.macro} if args.kind in ("hbm", "ramp", "tlp_iv") else {}
        path = plot(args.folder, args.run, args.out, *([args.more] if args.kind == "tlp_iv" else []), **extra)
    except PlotError as error:
        print(f"Error: plots {args.kind}: {error}", file=sys.stderr)
        return 2
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
