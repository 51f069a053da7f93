"""Trimmed runs: one die (a corner and a mismatch sample) through production trim, then a bench."""
import os
import re
import subprocess
import sys
from pathlib import Path

from nildar import measure, trim

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP = ROOT / "netlist" / "nildar.spice"
TESTER_TEMP_C = 27
TRIM_CDEC_LIMIT_PF = trim.CDEC_LIMIT_PF
SPIKE = dict(start=2e-6, pre=(1.5e-6, 1.95e-6), band=1e-6, arm=0.5, bound_after=6e-6)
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


def body(deck_path, code, params):
    """The bench's own lines: its models and cells dropped, the fixture read in, straps and params set."""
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
            line = " ".join(words[:3] + straps(code) + words[-1:])
            dut += 1
        out.append(line)
    if dut != 1:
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


def simulate(folder, deck_path, code, params, header, netlist, note):
    """Write and run one deck; return its printed figures. Any ngspice error fails the run."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {deck_path.stem}: {note}, code {code}", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{TOP}"', *body(deck_path, code, params)]
    return run_deck(folder, lines)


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


def tester_pass(folder, params, netlist, header27):
    """Pass 1: the production step at code 4; the procedure reads the trace. Returns (code, figures)."""
    cdec = float(params.get("cdec_pf", 100))
    tester_params = dict(params, cdec_pf=min(cdec, TRIM_CDEC_LIMIT_PF))
    values = simulate(folder / "tester", BENCHES / "tester.sp", 4, tester_params, header27, netlist, "pass 1, 27 C")
    try:
        result = trim.trim_file(folder / "tester" / "tester_trace.txt")
    except (trim.TrimError, measure.MeasureError) as error:
        raise RunError(f"the trim procedure refused the tester's trace: {error}") from None
    return result.code, {"code": result.code, "tau4_fit_ns": result.tau4_ns, "tau4_sigma_pct": result.tau4_sigma_pct,
                         "trim_miss_pct": result.miss_pct,
                         "tau4_tester_ns": need(values, "tau_trig_ns", "tester"),
                         "tester_cdec_pf": tester_params["cdec_pf"]}


def recheck(folder, params, netlist, header27, cdec_tester):
    """Pass 2's re-measure of tau(4) at 27 C on the tester's own deck: the same draw gives the same tau."""
    values = simulate(folder / "recheck", BENCHES / "tester.sp", 4, dict(params, cdec_pf=cdec_tester),
                      header27, netlist, "pass 2 re-measure, 27 C")
    return {"tau4_recheck_ns": need(values, "tau_trig_ns", "recheck")}


def run(bench, folder, header, netlist, params):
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
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header27 = folder / "header_27c.spice"
    header27.write_text(header_at(header, TESTER_TEMP_C))
    code, out = tester_pass(folder, params, netlist, header27)
    out |= recheck(folder, params, netlist, header27, out["tester_cdec_pf"])
    out["draw_diff_pct"] = trim.err_pct(out["tau4_recheck_ns"], out["tau4_tester_ns"])
    at = lambda name, c, p=params: simulate(folder / name, BENCHES / f"{bench if bench != 'trim' else 'tester'}.sp",
                                            c, p, header, netlist, "pass 2, the corner's temperature")
    if bench == "trim":
        # tau on the macro's TRIG after a clean 0.3 V step ending at the corner's vdd (no tester tail)
        clean = dict(params, tail_mv=0, v_lo=float(params["vdd"]) - 0.3, cdec_pf=out["tester_cdec_pf"])
        tau_true = need(simulate(folder / "true27", BENCHES / "tester.sp", 4, dict(clean, v_lo=1.62), header27,
                                 netlist, "pass 2, clean step, 27 C"), "tau_trig_ns", "tau(4) at 27 C")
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
            t_rec, i_pre, _ = measure.recovery(t, i, SPIKE["start"], SPIKE["pre"], SPIKE["band"], SPIKE["arm"],
                                               bound_after=SPIKE["bound_after"])
            figures[name] = values | {"recovery_us": t_rec * 1e6, "ipre_ua": i_pre * 1e6}
        out |= worse(figures["trim"], figures["code4"], "recovery_us") | {
            "recovery_trim_us": figures["trim"]["recovery_us"], "recovery_code4_us": figures["code4"]["recovery_us"]}
    else:
        raise RunError(f"no trimmed run for bench {bench!r}: trim, hbm, ramp, tlp or spike")
    return out


def main(argv=None):
    """python3 -m nildar.trimrun {trim,hbm,ramp,tlp,spike}, a signoff command bench: $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST in every deck, $SIGNOFF_DIR as the folder, a row's `at` values from SIGNOFF_<PARAM>.
    Prints `name = number` lines, and exits 2 when any simulation or measurement fails."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m nildar.trimrun {trim,hbm,ramp,tlp,spike}", file=sys.stderr)
        return 2
    try:
        env = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST")}
        missing = [name for name, value in env.items() if not value]
        if missing:
            raise RunError("SIGNOFF_" + ", SIGNOFF_".join(missing) + " not set: run under signoff, or set them")
        out = run(argv[0], env["DIR"], env["HEADER"], env["NETLIST"], environment_params())
    except (RunError, measure.MeasureError, OSError) as error:
        print(f"Error: trimrun {argv[0]}: {error}", file=sys.stderr)
        return 2
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
