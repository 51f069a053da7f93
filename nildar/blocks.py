"""Block runs that give the Nildar model its parameters, one corner at a time."""
import json
import re
from collections import namedtuple
from pathlib import Path

import numpy as np

from nildar import trimrun
from nildar.measure import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "netlist" / "nildar.spice"
TEMPS_C = (-40, 27, 105)                 # the trim view's ends and the tester's temperature
LEAK_TEMPS_C = (-40, 0, 27, 70, 105)     # -40, 27, 105 fit the leakage; 0 and 70 check it
VTRIG_R = 0.3                            # TRIG's level when R(code) is read: the tester's step
F_TRIG = 530e3                           # 1 / (2 pi x 300 ns)
F_GATE = 114e3                           # 1 / (2 pi x 1.4 us), near tau_g
DRIVER_VD = (1.62, 1.8, 1.98, 2.5, 3.0, 3.5)
# The driver's net current into GATE held at V_GATE, against TRIG: (drain V, TRIG levels, GATE's sweep top, step)
NET = {"ramp": (1.98, tuple(round(0.01 * k, 2) for k in range(61)), 1.0, 0.005),   # a 0-1.98 V ramp: TRIG to 0.6 V
       "held": (2.5, tuple(round(0.02 * k, 2) for k in range(151)), 3.0, 0.01)}   # a rail held at 2.5 V: TRIG to 3 V
CLAMP_VD = (0.5, 1.0, 1.62, 1.8, 1.98, 2.2, 2.5, 2.8, 3.1, 3.5, 4.0)
GATE_V = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.25, 1.5, 2.0)
N_SEG, N_MIM, N_SW = 32, 16, 16
SEGMENT = "sky130_fd_pr__res_high_po_0p69 L=12.15"     # one unit segment of the trim chain (nildar_rc_detector.sch)
MIM = "sky130_fd_pr__cap_mim_m3_1 W=30 L=30"            # one plate of C_rc
SWITCH = "sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2"     # a trim switch
CAP_LINE = "XC{k} c{k} 0 " + MIM                          # a plate between c{k} and ground, no bias
# TRIG's plateau bias for its coupling: VDD this far above TRIG, past the variant's C_rc depletion (0.5 V)
COUPLING_DV = 1.0
SECTIONS = {"nom": ("nom", "nom", "res_typical__cap_typical"),
            "low": ("low", "low", "res_low__cap_low"),
            "high": ("high", "high", "res_high__cap_high")}


# What the block runs sweep for each macro: its leaves and top, the follower's drain voltages and TRIG's
# sweep top, the net-current tables, the clamp's drain voltages and GATE's sweep top, GATE's capacitance
# points, the driver's DC drain, one of each trim device for the spread (the cap with its DC bias), and the
# TRIG and GATE levels of the TLP plateau at which TRIG's coupling from VDD is read.
Profile = namedtuple("Profile", "leaves top driver_vd trig_top net clamp_vd clamp_vg_top gate_v driver_op_vd "
                                "segment cap_line cap_bias switch coupling")
PROFILES = {
    "nildar": Profile(("nildar_rc_detector", "nildar_driver", "nildar_clamp"), TOP, DRIVER_VD, 4.0, NET, CLAMP_VD, 3.0, GATE_V, 1.8,
                      SEGMENT, CAP_LINE, 0.0, SWITCH,
                      (tuple(round(0.75 + 0.25 * k, 2) for k in range(10)), tuple(round(0.5 + 0.25 * k, 2) for k in range(7)))),
    # nildar_3v3_rc_detector.sch, nildar_3v3_driver.sch and nildar_3v3_clamp.sch; the held rail is the variant's hbm level
    "nildar_3v3": Profile(
        ("nildar_3v3_rc_detector", "nildar_3v3_driver", "nildar_3v3_clamp"), ROOT / "netlist" / "nildar_3v3.spice",
        (3.0, 3.3, 3.63, 4.0, 4.5, 5.0, 5.5, 6.0), 6.0,
        {"ramp": (3.63, tuple(round(0.01 * k, 2) for k in range(81)), 1.5, 0.005),
         "held": (4.5, tuple(round(0.03 * k, 2) for k in range(151)), 4.5, 0.015)},
        (0.5, 1.0, 2.0, 3.0, 3.3, 3.63, 4.0, 4.5, 5.0, 5.5, 6.0, 6.5), 4.5,
        (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0), 3.3,
        "sky130_fd_pr__res_high_po_0p69 L=5.55",
        "XC{k} 0 c{k} 0 0 sky130_fd_pr__pfet_g5v0d10v5 L=6 W=195.2 nf=8", 3.0,
        "sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=56 nf=8",
        (tuple(round(1.25 + 0.25 * k, 2) for k in range(14)), tuple(round(0.75 + 0.25 * k, 2) for k in range(9)))),
}


def profile(macro):
    if macro not in PROFILES:
        raise BlockError(f"no block runs for macro {macro!r}: {', '.join(PROFILES)}")
    return PROFILES[macro]


class BlockError(Exception):
    """A block run failed or gave an unreadable figure."""


def header_variant(text, rescap):
    """The corner's header with the kit's res and cap sections at `rescap` (nom, low or high; corner:
    as the corner has them)."""
    if rescap == "corner":
        return text
    res, cap, pair = SECTIONS[rescap]
    subs = [(r"parameters_res_(nom|low|high)\.spice", f"parameters_res_{res}.spice"),
            (r"parameters_cap_(nom|low|high)\.spice", f"parameters_cap_{cap}.spice"),
            (r"rescap/res_\w+?__cap_(typical|low|high)", f"rescap/{pair}")]
    for pattern, repl in subs:
        text, count = re.subn(pattern, repl, text)
        if count == 0:
            raise BlockError(f"the header has no line matching {pattern}: it is not a sky130 corner header")
    return text


def mismatch_on(text):
    """The header with the kit's mismatch switched on, whatever the corner's sample."""
    text, count = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise BlockError(f"the header sets MC_MM_SWITCH {count} times; once is needed")
    return text


def simulate(folder, name, header, netlist, lines, top=None):
    """Write and run one block deck; return its printed numbers. Any ngspice error fails."""
    folder = Path(folder).resolve() / name
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    deck = [f"* Nildar model block run: {name}", f'.include "{header}"', f'.include "{netlist}"']
    deck += [f'.include "{top}"'] if top else []
    try:
        return trimrun.run_deck(folder, deck + lines), folder
    except trimrun.RunError as error:
        raise BlockError(str(error)) from None


def need(values, name, block):
    if name not in values or not np.isfinite(values[name]):
        raise BlockError(f"{block}: no number {name} in its log")
    return values[name]


def strap_nets(code):
    """TRIM2..0 of a code: 1 ties the pin to VDD (its segment shorted), 0 to VSS."""
    return ["vdd" if code >> bit & 1 else "0" for bit in (2, 1, 0)]


def detector(folder, header_text, netlist, vdd, temps, macro="nildar"):
    """R(code) and C on TRIG against temperature, for each res/cap section. Returns
    {section: {"temps": [...], "r": [[R(code) for code] per temp], "c": [C per temp]}}."""
    out = {}
    for section in ("corner", "nom", "low", "high"):
        header = Path(folder) / f"header_{section}.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(header_variant(header_text, section))
        cell = profile(macro).leaves[0]
        lines = [f"Vdd vdd 0 {vdd}"]
        for code in range(8):
            lines += [f"Xd{code} vdd 0 tr{code} {' '.join(strap_nets(code))} {cell}", f"Vt{code} tr{code} 0 {VTRIG_R}"]
        lines += [f"Xdc vdd 0 trc vdd 0 0 {cell}", f"Vtc trc 0 dc {VTRIG_R} ac 1", ".control", "set num_threads=1"]
        for k, t in enumerate(temps):
            lines += [f"option temp={t}", "op"]
            lines += [f"let r_t{k}_c{code} = {VTRIG_R}/(-i(vt{code}))" for code in range(8)]
            lines += [f"print r_t{k}_c{code}" for code in range(8)]
            lines += [f"ac lin 1 {F_TRIG} {F_TRIG}", f"let c_t{k} = imag(-i(vtc))/(2*pi*{F_TRIG})", f"print c_t{k}"]
        lines += [".endc"]
        values, _ = simulate(folder, f"detector_{section}", header, netlist, lines)
        out[section] = {"temps": list(temps),
                        "r": [[need(values, f"r_t{k}_c{code}", "detector") for code in range(8)] for k in range(len(temps))],
                        "c": [need(values, f"c_t{k}", "detector") for k in range(len(temps))]}
    return out


def driver(folder, header, netlist, macro="nildar"):
    """The follower: V_GATE against V_TRIG at each drain voltage, and R_pd (GATE's DC conductance)."""
    p = profile(macro)
    cell, ramp_vd = p.leaves[1], p.net["ramp"][0]
    lines = [f"Vd vd 0 {p.driver_op_vd}", f"Xdrv vd 0 trig gate {cell}", "Vtr trig 0 0",
             f"Xoff vd 0 gset gset {cell}", "Vgs gset 0 0.5",                 # TRIG = GATE: M_f and M_d off
             f"Vdr vdr 0 {ramp_vd}", f"Xnet vdr 0 tnet gnet {cell}", "Vtn tnet 0 0", "Vgn gnet 0 0",
             ".control", "set num_threads=1"]
    for k, vd in enumerate(p.driver_vd):
        lines += [f"alter vd dc = {vd}", f"dc vtr 0 {p.trig_top} 0.01", f"wrdata follower_{k}.txt v(gate)"]
    lines += [f"alter vd dc = {p.driver_op_vd}"]
    for k, vg in enumerate((0.5, 1.0)):
        lines += [f"alter vgs dc = {vg}", "op", f"let rpd_{k} = {vg}/(-i(vgs))", f"print rpd_{k}"]
    for name, (vd, levels, top, step) in p.net.items():
        lines += [f"alter vdr dc = {vd}"]
        for k, vt in enumerate(levels):
            lines += [f"alter vtn dc = {vt}", f"dc vgn 0 {top} {step}", f"wrdata net_{name}_{k}.txt i(vgn)"]
    lines += [".endc"]
    values, run = simulate(folder, "driver", header, netlist, lines)
    net = {}
    for name, (vd, levels, _, _) in p.net.items():
        curves = []
        for k, vt in enumerate(levels):
            vg, (i,) = read_table(run / f"net_{name}_{k}.txt", 1)
            curves.append({"vtrig": vt, "vgate": vg.tolist(), "i": i.tolist()})
        net[name] = {"vd": vd, "curves": curves}
    curves = []
    for k, vd in enumerate(p.driver_vd):
        vt, (vg,) = read_table(run / f"follower_{k}.txt", 1)
        curves.append({"vd": vd, "vtrig": vt.tolist(), "vgate": vg.tolist()})
    return {"follower": curves, "rpd_ohm": [need(values, "rpd_0", "driver"), need(values, "rpd_1", "driver")],
            "net": net}


def gate(folder, header, netlist, vdd, macro="nildar"):
    """GATE's capacitance and conductance against its voltage, and the array's capacitance on VDD."""
    p = profile(macro)
    drv, cl = p.leaves[1], p.leaves[2]
    lines = [f"Vd vd 0 {vdd}", f"Xdrv vd 0 tg g {drv}", f"Xcl vd 0 g {cl}", "Vg g 0 dc 0 ac 1", "Vtg tg 0 0",
             f"Vd2 vd2 0 dc {vdd} ac 1", f"Xdrv2 vd2 0 0 g2 {drv}", f"Xcl2 vd2 0 g2 {cl}", "Vg2 g2 0 0",
             f"Vd3 vd3 0 {vdd}", f"Xdrv3 vd3 0 t3 g3 {drv}", f"Xcl3 vd3 0 g3 {cl}", f"Vt3 t3 0 dc {VTRIG_R} ac 1",
             ".control", "set num_threads=1"]
    for k, vg in enumerate(p.gate_v):
        lines += [f"alter vg dc = {vg}", f"alter vtg dc = {vg}", f"ac lin 1 {F_GATE} {F_GATE}",
                  f"let cg_{k} = imag(-i(vg))/(2*pi*{F_GATE})", f"let gg_{k} = real(-i(vg))", f"print cg_{k}", f"print gg_{k}"]
    lines += [f"let cvdd = imag(-i(vd2))/(2*pi*{F_GATE})", "print cvdd", f"let cgd = imag(i(vg2))/(2*pi*{F_GATE})", "print cgd",
              f"ac lin 1 {F_TRIG} {F_TRIG}", f"let ctrig = imag(-i(vt3))/(2*pi*{F_TRIG})", "print ctrig", ".endc"]
    values, _ = simulate(folder, "gate", header, netlist, lines)
    return {"vg": list(p.gate_v), "cg": [need(values, f"cg_{k}", "gate") for k in range(len(p.gate_v))],
            "gg": [need(values, f"gg_{k}", "gate") for k in range(len(p.gate_v))], "c_vdd": need(values, "cvdd", "gate"),
            "c_trig": need(values, "ctrig", "gate"), "c_gd": need(values, "cgd", "gate")}


def coupling(folder, header, netlist, macro="nildar"):
    """TRIG's capacitance from VDD (C_VT) and in all (C_TRIG) at the TLP plateau's bias: the detector with
    the driver on TRIG, straps at code 4, VDD COUPLING_DV above TRIG, GATE held, AC at 530 kHz on VDD and
    on TRIG."""
    p = profile(macro)
    det, drv = p.leaves[0], p.leaves[1]
    trig_levels, gate_levels = p.coupling
    lines = ["Vd vd 0 dc 0 ac 1", f"Xdet vd 0 tr vd 0 0 {det}", f"Xdrv vd 0 tr g {drv}", "Vg g 0 0", "Vt tr 0 0",
             "Vd2 vd2 0 0", f"Xdet2 vd2 0 tr2 vd2 0 0 {det}", f"Xdrv2 vd2 0 tr2 g2 {drv}", "Vg2 g2 0 0",
             "Vt2 tr2 0 dc 0 ac 1", ".control", "set num_threads=1"]
    for i, vt in enumerate(trig_levels):
        for j, vg in enumerate(gate_levels):
            levels = (("vd", vt + COUPLING_DV), ("vd2", vt + COUPLING_DV), ("vt", vt), ("vt2", vt), ("vg", vg), ("vg2", vg))
            lines += [f"alter {name} dc = {value}" for name, value in levels]
            lines += [f"ac lin 1 {F_TRIG} {F_TRIG}", f"let cvt_{i}_{j} = imag(i(vt))/(2*pi*{F_TRIG})",
                      f"let ctr_{i}_{j} = imag(-i(vt2))/(2*pi*{F_TRIG})", f"print cvt_{i}_{j}", f"print ctr_{i}_{j}"]
    lines += [".endc"]
    values, _ = simulate(folder, "coupling", header, netlist, lines)
    table = lambda name: [[need(values, f"{name}_{i}_{j}", "coupling") for j in range(len(gate_levels))]
                          for i in range(len(trig_levels))]
    return {"dv": COUPLING_DV, "vtrig": list(trig_levels), "vgate": list(gate_levels),
            "c_vt": table("cvt"), "c_trig": table("ctr")}


def clamp(folder, header, netlist, macro="nildar"):
    """I(V_GATE, V_D) of the clamp array, one DC sweep of V_GATE for each drain voltage."""
    p = profile(macro)
    lines = [f"Vd d 0 {p.driver_op_vd}", "Vg g 0 0", f"Xcl d 0 g {p.leaves[2]}", ".control", "set num_threads=1"]
    for k, vd in enumerate(p.clamp_vd):
        lines += [f"alter vd dc = {vd}", f"dc vg 0 {p.clamp_vg_top} 0.01", f"wrdata clamp_{k}.txt -i(vd)"]
    lines += [".endc"]
    _, run = simulate(folder, "clamp", header, netlist, lines)
    curves = []
    for k, vd in enumerate(p.clamp_vd):
        vg, (i,) = read_table(run / f"clamp_{k}.txt", 1)
        curves.append({"vd": vd, "vg": vg.tolist(), "i": i.tolist()})
    return {"iv": curves}


def leakage(folder, header, netlist, vdd, macro="nildar"):
    """The macro's supply current at code 4 (as drawn), powered at the corner's vdd, against temperature."""
    profile(macro)
    lines = [f"Vdd vdd 0 {vdd}", f"Xdut vdd 0 vdd 0 0 {macro}", ".control", "set num_threads=1"]
    for k, t in enumerate(LEAK_TEMPS_C):
        lines += [f"option temp={t}", "op", f"let i_t{k} = -i(vdd)", f"print i_t{k}"]
    lines += [".endc"]
    values, _ = simulate(folder, "leakage", header, netlist, lines, top=profile(macro).top)
    return {"temps": list(LEAK_TEMPS_C), "i": [need(values, f"i_t{k}", "leakage") for k in range(len(LEAK_TEMPS_C))]}


def spread(folder, header_text, netlist, vdd, macro="nildar"):
    """Relative spreads (sigma / mean) of the trim chain's unit segment, a C_rc unit (a MIM plate, or the
    variant's gate at 3 V) and a trim switch's Ron, from one run with the kit's mismatch on: each copy is
    its own device with its own draw."""
    p = profile(macro)
    header = Path(folder) / "header_mismatch.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(mismatch_on(header_variant(header_text, "nom")))
    lines = [f"Vdd vdd 0 {vdd}"]
    lines += [f"XR{k} r{k} 0 0 {p.segment}\nVr{k} r{k} 0 {VTRIG_R / 13:.6g}" for k in range(N_SEG)]
    lines += [p.cap_line.format(k=k) + f"\nVc{k} c{k} 0 dc {p.cap_bias} ac 1" for k in range(N_MIM)]
    lines += [f"XS{k} s{k} vdd 0 0 {p.switch}\nVs{k} s{k} 0 0.01" for k in range(N_SW)]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let seg_{k} = {VTRIG_R / 13:.6g}/(-i(vr{k}))\nprint seg_{k}" for k in range(N_SEG)]
    lines += [f"let ron_{k} = 0.01/(-i(vs{k}))\nprint ron_{k}" for k in range(N_SW)]
    lines += [f"ac lin 1 {F_TRIG} {F_TRIG}"]
    lines += [f"let cap_{k} = imag(-i(vc{k}))/(2*pi*{F_TRIG})\nprint cap_{k}" for k in range(N_MIM)]
    lines += [".endc"]
    values, _ = simulate(folder, "spread", header, netlist, lines)
    out = {}
    for name, n in (("seg", N_SEG), ("cap", N_MIM), ("ron", N_SW)):
        x = np.array([need(values, f"{name}_{k}", "spread") for k in range(n)])
        out[name] = {"mean": float(x.mean()), "sigma_rel": float(x.std(ddof=1) / x.mean()), "n": n}
    return out


def read_table(path, columns):
    try:
        return read_wrdata(path, columns)
    except MeasureError as error:
        raise BlockError(str(error)) from None


def run_all(folder, header, netlist, vdd, temp_c, macro="nildar"):
    """Every block at this corner; returns the parameter record and writes it as blocks.json.

    Each block is simulated alone through the sign-off's header and cell netlist (the drawn driver and
    clamp are extracted there), in its own folder, which keeps its deck (run.sp), log (run.log) and
    tables. The record holds:

        detector   R(code) for every code (TRIG held at 0.3 V) and C on TRIG (AC at 530 kHz), at -40,
                   27 and 105 C and at the corner's temperature, with the corner's res and cap sections,
                   and again with the kit's nominal, low and high sections
        driver     V_GATE against V_TRIG at several drain voltages (R_pd the follower's only load), R_pd
                   as GATE's DC conductance with TRIG tied to GATE (M_f and M_d off), and the net current
                   into GATE held at V_GATE against TRIG: 0 to 0.6 V at 1.98 V (a ramp), 0 to 3 V at 2.5 V
                   (a rail held after an edge); for the variant 0 to 0.8 V at 3.63 V and 0 to 4.5 V at 4.5 V
        coupling   C_VT, the capacitance from VDD into TRIG, and C_TRIG, all of TRIG's, against TRIG and
                   GATE held at the TLP plateau's levels, VDD 1 V above TRIG (AC at 530 kHz): the detector
                   with the driver on TRIG
        gate       GATE's capacitance against its voltage (TRIG held at GATE's DC level, AC at 114 kHz),
                   the capacitance that the clamp and driver put on VDD and couple from VDD into GATE, and
                   the follower's on TRIG
        clamp      I(V_GATE, V_D) of the clamp array, DC, at the corner's temperature
        leakage    the macro's supply current at code 4 against temperature, at the corner's vdd
        spread     with the kit's mismatch on: 32 unit segments of the trim chain, 16 units of C_rc (MIM
                   plates, or the variant's gates) and 16 trim switches, each its own device, for their
                   relative spreads

    Any ngspice error, a missing number or a garbled table fails the whole set (BlockError)."""
    profile(macro)
    folder = Path(folder)
    header_text = Path(header).read_text()
    temps = sorted(set(TEMPS_C) | {float(temp_c)})
    record = {"macro": macro, "vdd": float(vdd), "temp_c": float(temp_c),
              "detector": detector(folder, header_text, netlist, vdd, temps, macro),
              "driver": driver(folder, header, netlist, macro),
              "gate": gate(folder, header, netlist, vdd, macro),
              "coupling": coupling(folder, header, netlist, macro),
              "clamp": clamp(folder, header, netlist, macro),
              "leakage": leakage(folder, header, netlist, vdd, macro),
              "spread": spread(folder, header_text, netlist, vdd, macro)}
    (folder / "blocks.json").write_text(json.dumps(record, indent=1))
    return record


def load(path):
    """A block record as run_all wrote it; a missing or garbled file fails."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: no block record ({error})") from None
    for key in ("vdd", "temp_c", "detector", "driver", "gate", "coupling", "clamp", "leakage", "spread"):
        if key not in record:
            raise BlockError(f"{path}: the block record has no {key}")
    return record
