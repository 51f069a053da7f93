"""Trimmed runs: one die (a corner and a mismatch sample) through production trim, then a bench."""
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

from nildar import measure, reverse, trim

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP = ROOT / "netlist" / "nildar.spice"
TESTER_TEMP_C = 27

# The benches are written for nildar; another macro renames its cells and sets the deck parameters that
# follow its rail (the tlp line's and loop feed's hold voltage, the tester's step and idle load).
# spike_arm_a is the clamp current that shows the spike fired the clamp: the variant's thick-oxide
# clamp takes 0.37 to 0.43 A of the same 130 V spike (notes/driver-3v3.md).
# A probe names a device of a leaf by its model and nets (its gate, and the two ends of its channel), not
# by instance, since an extracted cell names each finger its own way.
Macro = namedtuple("Macro", "top leaves params probes spike_arm_a")
Probe = namedtuple("Probe", "cell path model gate ends")
LEAVES = ("nildar_rc_detector", "nildar_driver", "nildar_clamp", "nildar_rdiode")
MACROS = {
    "nildar": Macro(TOP, LEAVES, {"vhold": 4.0, "v_lo": 1.62, "r_load": "16.2k"}, {}, 0.5),
    "nildar_3v3": Macro(ROOT / "netlist" / "nildar_3v3.spice", tuple(leaf.replace("nildar_", "nildar_3v3_") for leaf in LEAVES),
                        {"vhold": 6.0, "v_lo": 3.0, "r_load": "30k"},
                        {"imd": Probe("nildar_3v3_driver", "xdut.xdrv", "sky130_fd_pr__nfet_g5v0d10v5", "GATE",
                                       ("GATE", "TRIG"))}, 0.2),
}
PLAIN = ("standby", "loop", "rc_tau", "tester", "reverse")
FIXED = ("tlp", "hbm", "ramp")
TRIM_CDEC_LIMIT_PF = trim.CDEC_LIMIT_PF
SPIKE = dict(start=2e-6, pre=(1.5e-6, 1.95e-6), band=1e-6, bound_after=6e-6)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|failed!|no such vector", re.I | re.M)
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)


class RunError(Exception):
    """A simulation or a measure of the trimmed run failed."""


def straps(code):
    """TRIM2..TRIM0 nets for a code: a bit of 1 ties the pin to the rail (segment shorted), 0 to VSS."""
    if not (isinstance(code, int) and 0 <= code <= 7):
        raise RunError(f"code {code!r} is not 0..7")
    return ["vdd_mac" if code >> bit & 1 else "vss_die" for bit in (2, 1, 0)]


def body(deck_path, code, params, macro="nildar", need_macro=True):
    """The bench's own lines: its models and cells dropped, the fixture read in, the cells renamed to
    the macro's, straps and params set (the macro's deck parameters, then the row's and the corner's)."""
    if macro not in MACROS:
        raise RunError(f"no macro {macro!r}: {', '.join(MACROS)}")
    params = {**{k: str(v) for k, v in MACROS[macro].params.items()}, **params}
    rename = dict(zip(LEAVES, MACROS[macro].leaves))
    lines = deck_path.read_text().splitlines()[1:]
    out, dut = [], 0
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".lib") or re.match(r"\.include\s+\S*(build/netlist/|netlist/nildar\.spice)", low):
            continue
        if re.match(r"\.include\s+fixture\.spice", low):
            out += body_lines((BENCHES / "fixture.spice").read_text().splitlines())
            continue
        if re.match(r"x\S*\s.*\snildar$", low):
            words = line.split()
            if len(words) != 7:
                raise RunError(f"{deck_path.name}: the macro line is not 'Xdut VDD VSS TRIM2 TRIM1 TRIM0 nildar'")
            line = " ".join(words[:3] + straps(code) + [macro])
            dut += 1
        elif low.startswith("x") and line.split()[-1] in rename:
            line = " ".join(line.split()[:-1] + [rename[line.split()[-1]]])
        out.append(line)
    if dut > 1 or (need_macro and dut != 1):
        raise RunError(f"{deck_path.name}: {dut} macro lines (X... nildar); one is needed")
    return [set_params(line, params) for line in out]


def body_lines(lines):
    return [line for line in lines if line.strip()]


def set_params(line, params):
    """Give a .param line the values of a row's `at` (name=value pairs it already has)."""
    if not line.strip().lower().startswith(".param"):
        return line
    return re.sub(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)",
                  lambda m: f"{m[1]}={params[m[1].lower()]}" if m[1].lower() in params else m[0], line)


def header_at(header, temp_c):
    """The corner's header with its temperature replaced (the tester's 27 C): written beside the run."""
    text = Path(header).read_text()
    text, count = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp_c}", text)
    if count != 1:
        raise RunError(f"{header}: {count} .temp lines; one is needed to set the tester's temperature")
    return text


def simulate(folder, deck_path, code, params, header, netlist, note, macro="nildar", need_macro=True):
    """Write and run one deck; return its printed figures. Any ngspice error fails the run."""
    return run_deck(folder, deck_lines(deck_path, code, params, header, netlist, note, macro, need_macro))


def deck_lines(deck_path, code, params, header, netlist, note, macro="nildar", need_macro=True):
    """The deck as run: title, the corner's header, the cells, the macro's top and the bench's own lines."""
    cells = Path(netlist).read_text()
    # a drawn top cell extracted whole comes in the netlist itself, in place of the hand-written top
    top = [] if re.search(rf"(?im)^\.subckt\s+{macro}\s", cells) else [f'.include "{MACROS[macro].top}"']
    lines = [f"* {deck_path.stem}: {note}, {macro}, code {code}", f'.include "{header}"', f'.include "{netlist}"',
             *top, *body(deck_path, code, params, macro, need_macro)]
    if deck_path.stem in ("ramp", "spike"):
        probes = {name: probe_vector(cells, probe) for name, probe in MACROS[macro].probes.items()}
        lines = with_probes(lines, probes, deck_path.name)
    return lines


def subckt_devices(text, cell):
    """(instance, nets, model) of every X line in `cell`'s .subckt of a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends", text)
    if not found:
        raise RunError(f"no .subckt {cell} in the netlist")
    devices = []
    for line in found[1].splitlines():
        words = [w for w in line.split() if "=" not in w]
        if words and words[0][:1].lower() == "x":
            devices.append((words[0].lower(), words[1:-1], words[-1]))
    return devices


def probe_vector(text, probe):
    """The probed current as one ngspice expression: the sum of [id] over every device of probe.model in
    probe.cell whose gate is on probe.gate and whose channel joins the two nets of probe.ends. ngspice's
    [id] of a BSIM4 device is its channel current in its own forward direction, so a finger drawn with
    drain and source the other way round reads the same sign and no term is negated."""
    terms = []
    for name, nets, model in subckt_devices(text, probe.cell):
        if model == probe.model and len(nets) == 4 and nets[1] == probe.gate and {nets[0], nets[2]} == set(probe.ends):
            terms.append(f"@m.{probe.path}.{name}.m{probe.model}[id]")
    if not terms:
        raise RunError(f"no {probe.model} in {probe.cell} with its gate on {probe.gate} between "
                       f"{' and '.join(probe.ends)}")
    return "(" + " + ".join(terms) + ")"


def with_probes(lines, probes, where):
    """The deck's lines with each probed device quantity saved beside every other vector, and its peak
    magnitude printed after the deck's first analysis in its control block (NAME_peak_ua, in uA)."""
    if not probes:
        return lines
    low = [line.strip().lower() for line in lines]
    if ".control" not in low:
        raise RunError(f"{where}: no control block to print the probes from")
    start = low.index(".control")
    runs = [k for k in range(start, len(low)) if low[k].split()[:1] in (["tran"], ["run"])]
    if not runs:
        raise RunError(f"{where}: no tran or run in the control block to print the probes after")
    printed = []
    for name, probe in probes.items():
        printed += [f"let {name}_abs = abs({probe})", f"meas tran {name}_peak max {name}_abs",
                    f"let {name}_peak_ua = {name}_peak*1e6", f"print {name}_peak_ua"]
    vectors = sorted({v for probe in probes.values() for v in re.findall(r"@[^\s()+-]+\[\w+\]", probe)})
    return (lines[:start] + [".save all " + " ".join(vectors)] + lines[start:runs[0] + 1] + printed
            + lines[runs[0] + 1:])


def run_deck(folder, lines):
    """Write lines (and .end) as folder/run.sp, run ngspice there, keep its log as run.log, and return
    the `name = number` figures it printed. A non-zero exit or any error line fails (RunError)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(list(lines) + [".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        bad = (ERROR.search(log) or [f"exit {done.returncode}"])[0]
        raise RunError(f"{folder.name}: ngspice failed ({bad.strip()}); see {folder}/run.log")
    return {name: float(value) for name, value in VALUE.findall(log)}


def need(values, name, where):
    if name not in values:
        raise RunError(f"{where}: no figure {name}")
    return values[name]


def worse(picked, code4, name):
    """The figures of the run whose `name` is larger (rail or recovery: larger is worse); a tie keeps the picked code's."""
    return picked if need(picked, name, "picked code") >= need(code4, name, "code 4") else code4


def environment_params():
    """Every SIGNOFF_<NAME> that can be a deck parameter (the corner's vdd and the row's `at`)."""
    skip = {"corner", "process", "temp", "res", "cap", "hbt", "seed", "dir", "netlist", "header"}
    return {key[8:].lower(): value for key, value in os.environ.items()
            if key.startswith("SIGNOFF_") and key[8:].lower() not in skip and value}


def tester_pass(folder, params, netlist, header27, macro="nildar"):
    """Pass 1: the production step at code 4; the procedure reads the trace. Returns (code, figures)."""
    cdec = float(params.get("cdec_pf", 100))
    tester_params = dict(params, cdec_pf=min(cdec, TRIM_CDEC_LIMIT_PF))
    values = simulate(folder / "tester", BENCHES / "tester.sp", 4, tester_params, header27, netlist, "pass 1, 27 C",
                      macro)
    try:
        result = trim.trim_file(folder / "tester" / "tester_trace.txt")
    except (trim.TrimError, measure.MeasureError) as error:
        raise RunError(f"the trim procedure refused the tester's trace: {error}") from None
    return result.code, {"code": result.code, "tau4_fit_ns": result.tau4_ns, "tau4_sigma_pct": result.tau4_sigma_pct,
                         "trim_miss_pct": result.miss_pct,
                         "tau4_tester_ns": need(values, "tau_trig_ns", "tester"),
                         "tester_cdec_pf": tester_params["cdec_pf"]}


def recheck(folder, params, netlist, header27, cdec_tester, macro="nildar"):
    """Pass 2's re-measure of tau(4) at 27 C on the tester's own deck: the same draw gives the same tau."""
    values = simulate(folder / "recheck", BENCHES / "tester.sp", 4, dict(params, cdec_pf=cdec_tester),
                      header27, netlist, "pass 2 re-measure, 27 C", macro)
    return {"tau4_recheck_ns": need(values, "tau_trig_ns", "recheck")}


def run(bench, folder, header, netlist, params, macro="nildar", code=None):
    """The figures of one die, in two passes:

        pass 1   the tester deck at code 4, 27 C (the wafer tester's temperature): trace -> nildar.trim -> code
        pass 2   the named deck with the straps at the picked code, at the corner's temperature;
                 tlp and spike also at code 4 (a die meets ESD before sort), the worse printed;
                 and the tester deck again at code 4, 27 C: tau on TRIG re-measured (tau4_recheck_ns)
                 beside the first pass's (tau4_tester_ns) and the fit's (tau4_fit_ns)
        trim     pass 2 is the tester deck with a clean step (no supply tail): tau on TRIG at 27 C and
                 code 4 (fit_err_pct), then at the corner's temperature and vdd at the picked code
                 (tau_err_pct) and at code 4 (tau_pretrim_err_pct), all magnitudes

    Every deck keeps the fixture and the macro ahead of its stimulus, in the same order, so that each
    run of one sample draws the same mismatch. Where the domain's decoupling is above the trim's limit
    (TRIM_CDEC_LIMIT_PF), the tester runs at that limit (tester_cdec_pf), because the code belongs to
    the die."""
    if macro not in MACROS:
        raise RunError(f"no macro {macro!r}: {', '.join(MACROS)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if bench in PLAIN:
        return plain(bench, folder, header, netlist, params, macro)
    if code is not None:
        if bench not in FIXED:
            raise RunError(f"a run at a fixed code serves {', '.join(FIXED)}, not {bench!r}")
        return simulate(folder / bench, BENCHES / f"{bench}.sp", code, params, header, netlist, "fixed code", macro)
    header27 = folder / "header_27c.spice"
    header27.write_text(header_at(header, TESTER_TEMP_C))
    code, out = tester_pass(folder, params, netlist, header27, macro)
    out |= recheck(folder, params, netlist, header27, out["tester_cdec_pf"], macro)
    out["draw_diff_pct"] = trim.err_pct(out["tau4_recheck_ns"], out["tau4_tester_ns"])
    at = lambda name, c, p=params: simulate(folder / name, BENCHES / f"{bench if bench != 'trim' else 'tester'}.sp",
                                            c, p, header, netlist, "pass 2, the corner's temperature", macro)
    if bench == "trim":
        # tau on the macro's TRIG after a clean 0.3 V step ending at the corner's vdd (no tester tail)
        clean = dict(params, tail_mv=0, v_lo=float(params["vdd"]) - 0.3, cdec_pf=out["tester_cdec_pf"])
        tester_v_lo = MACROS[macro].params["v_lo"]
        tau_true = need(simulate(folder / "true27", BENCHES / "tester.sp", 4, dict(clean, v_lo=tester_v_lo),
                                 header27, netlist, "pass 2, clean step, 27 C", macro), "tau_trig_ns", "tau(4) at 27 C")
        tau_trim = need(at("trim", code, clean), "tau_trig_ns", "trim")
        tau_pre = need(at("code4", 4, clean), "tau_trig_ns", "code 4")
        out |= {"tau4_true_ns": tau_true, "fit_err_pct": trim.err_pct(out["tau4_fit_ns"], tau_true),
                "tau_trim_ns": tau_trim, "tau_pretrim_ns": tau_pre,
                "tau_err_pct": trim.err_pct(tau_trim), "tau_pretrim_err_pct": trim.err_pct(tau_pre)}
    elif bench in ("hbm", "ramp"):
        out |= at("trim", code)
    elif bench == "tlp":
        picked, code4 = at("trim", code), at("code4", 4)
        out |= worse(picked, code4, "rail_peak_v") | {"rail_peak_trim_v": picked["rail_peak_v"],
                                                       "rail_peak_code4_v": code4["rail_peak_v"]}
    elif bench == "spike":
        figures = {}
        for name, c in (("trim", code), ("code4", 4)):
            values = at(name, c)
            t, (i,) = measure.read_wrdata(folder / name / "spike_trace.txt", 1)
            t_rec, i_pre, _ = measure.recovery(t, i, SPIKE["start"], SPIKE["pre"], SPIKE["band"],
                                               MACROS[macro].spike_arm_a, bound_after=SPIKE["bound_after"])
            figures[name] = values | {"recovery_us": t_rec * 1e6, "ipre_ua": i_pre * 1e6}
        out |= worse(figures["trim"], figures["code4"], "recovery_us") | {
            "recovery_trim_us": figures["trim"]["recovery_us"], "recovery_code4_us": figures["code4"]["recovery_us"]}
        for name in MACROS[macro].probes:
            out[f"{name}_peak_ua"] = max(need(f, f"{name}_peak_ua", "spike") for f in figures.values())
    else:
        raise RunError(f"no trimmed run for bench {bench!r}: trim, hbm, ramp, tlp, spike or {', '.join(PLAIN)}")
    return out


def plain(bench, folder, header, netlist, params, macro):
    """A plain deck run once for the macro at the straps it writes (code 4); the loop's margin from its trace,
    and the reverse pulse's current split from its plateau rows."""
    out = simulate(folder / bench, BENCHES / f"{bench}.sp", 4, params, header, netlist, "plain deck", macro,
                   need_macro=False)
    if bench == "loop":
        out |= measure.margin_figures(folder / bench / "loop_ac.txt")
    if bench == "reverse":
        try:
            out |= reverse.figures(reverse.split(reverse.read_raw(folder / bench / "reverse_plateau.raw")))
        except reverse.ReverseError as error:
            raise RunError(f"reverse: {error}") from None
    return out


def main(argv=None):
    """python3 -m nildar.trimrun BENCH [--macro NAME] [--code N], a signoff command bench: $SIGNOFF_HEADER
    and $SIGNOFF_NETLIST in every deck, $SIGNOFF_DIR as the folder, a row's `at` values from SIGNOFF_<PARAM>.
    BENCH is trim, hbm, ramp, tlp or spike (trimmed), or a plain deck (standby, loop, rc_tau, tester, reverse);
    --code runs tlp, hbm or ramp once with the straps at that code and no tester pass.
    Prints `name = number` lines, and exits 2 when any simulation or measurement fails."""
    argv = sys.argv[1:] if argv is None else list(argv)
    options = {"--macro": "nildar", "--code": None}
    while len(argv) >= 3 and argv[-2] in options:
        options[argv[-2]], argv = argv[-1], argv[:-2]
    macro, code = options["--macro"], options["--code"]
    if len(argv) != 1 or (code is not None and not code.isdigit()):
        print("usage: python3 -m nildar.trimrun {trim,hbm,ramp,tlp,spike,standby,loop,rc_tau,tester,reverse} "
              "[--macro NAME] [--code 0..7]", file=sys.stderr)
        return 2
    try:
        env = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST")}
        missing = [name for name, value in env.items() if not value]
        if missing:
            raise RunError("SIGNOFF_" + ", SIGNOFF_".join(missing) + " not set: run under signoff, or set them")
        out = run(argv[0], env["DIR"], env["HEADER"], env["NETLIST"], environment_params(), macro,
                  None if code is None else int(code))
    except (RunError, measure.MeasureError, OSError) as error:
        print(f"Error: trimrun {argv[0]}: {error}", file=sys.stderr)
        return 2
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
