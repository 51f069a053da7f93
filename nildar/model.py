"""The Nildar model: the macro's figures from its blocks' own curves, one corner at a time."""
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from nildar import blocks, trim, trimrun

K_B = 8.617333e-5                 # eV/K
T_TLP_S = 100e-9 - 12.5e-9 / 2    # the tlp deck: 100 ns between 50 % points, 12.5 ns linear rise
TLP_LINE_V = 50 * 1.33 + trimrun.MACROS["nildar"].params["vhold"]   # the tlp deck's line at itlp = 1.33 A
R_LINE = 50.0 + 2 * (0.05 + 0.0285)   # 50 ohm, and the fixture's bond wires and pad squares
R_BUS = 5.7e-3 + 13.6e-3          # drawn VDD and VSS, mean over the fingers, pins strapped (notes/bus-resistance.md)
I_OFF = 1e-3                      # the clamp is off below 1 mA
V_HELD = blocks.PROFILES["nildar"].net["held"][0]   # a rail held at 2.5 V for the on-time (the HBM's rail, roughly)
RAMP_V = blocks.PROFILES["nildar"].net["ramp"][0]   # the specification's ramp: 0 to 1.98 V
RAMP_S = 2e-6                                       # in 2 us
FIT_PCT = 2.0                     # the trim fit's budget (nildar.trim.SIGMA_MAX_PCT, trim_fit row)
# each macro's tlp line at 1.33 A (the tlp deck's hold voltage in nildar.trimrun), drawn bus, and the held
# rail and ramp top at which nildar.blocks runs its driver; the variant's die rail leaves its bus out
MACROS = {name: dict(line_v=50 * 1.33 + trimrun.MACROS[name].params["vhold"],
                     r_bus=R_BUS if name == "nildar" else 0.0,
                     v_held=blocks.PROFILES[name].net["held"][0], ramp_v=blocks.PROFILES[name].net["ramp"][0])
          for name in blocks.PROFILES}
MC_DIES, MC_SEED = 20000, 1
TRIM_TEMPS = (-40.0, 27.0, 105.0)
SEGMENTS = np.array([10, 4, 2, 1])   # units of Ru: fixed, then the segments TRIM2, TRIM1, TRIM0 short


class ModelError(Exception):
    """The block record cannot give a model figure."""


def err_pct(value, reference):
    """|value - reference| / reference x 100: a magnitude, an error of either sign alike."""
    if not (np.isfinite(value) and np.isfinite(reference) and reference > 0):
        raise ModelError(f"error of {value!r} against {reference!r}: both must be finite, the reference positive")
    return abs(value - reference) / reference * 100.0


class Model:
    """One corner's model from the block record of nildar.blocks at that corner:

        tau(code, T)  = R(code, T) x C_trig(T),   C_trig = C_rc + the follower's input
        tau_g          = R_pd x C_G(0.5 V)
        on-time        C_G(V) dV/dt = I_net(TRIG(t), V),  TRIG(t) = V_R exp(-t / tau),  V(0) = V_GATE(V_R),
                         until the clamp is below 1 mA; I_net is the driver's measured net current into
                         GATE (M_f's, less R_pd's and M_d's)
        ramp           I = I_clamp(V_G, V_DD) + V_T / R(code) + C_VDD S,  V_T = tau S (1 - exp(-t_r / tau)),
                         S = V_DD / t_r, with GATE where I_net(V_T, V_G) + C_GD S (1 - exp(-t_r / tau_g)) = 0
        TLP rail       V = (1 + T / tau_p) (V_GATE(I, V) + Vth_f(V_GATE, V)) / k_c,  I = (V_line - V) / R_line,
                         k_c = C_VT / C_TRIG and tau_p = R(code) C_TRIG at the plateau's TRIG and GATE (the edge
                         lifts TRIG by only k_c of the rail's step); the die's rail adds the drawn bus,
                         I x (R_VDD + R_VSS)
        leakage        I(T) = I_0 + I_1 exp(-E_a / (k T)),  fitted at -40, 27 and 105 C, checked at 0 and 70 C
    """

    def __init__(self, record):
        macro = record.get("macro", "nildar") if isinstance(record, dict) else None
        if macro not in MACROS:
            raise ModelError(f"the block record's macro {macro!r} is not one of {', '.join(MACROS)}")
        self.macro = macro
        for name, value in MACROS[macro].items():
            setattr(self, name, value)
        try:
            det = record["detector"]
            self.temps = np.array(det["nom"]["temps"], float)
            sections = ("corner", "nom", "low", "high")
            self.r = {s: np.array(det[s]["r"], float) for s in sections}    # [temp][code]
            self.c_rc = {s: np.array(det[s]["c"], float) for s in sections}
            self.c_in = float(record["gate"]["c_trig"])
            self.temp_c = float(record["temp_c"])
            self.r_pd = float(np.mean(record["driver"]["rpd_ohm"]))
            self.gate_v = np.array(record["gate"]["vg"], float)
            self.c_gate = np.array(record["gate"]["cg"], float)
            self.c_vdd = float(record["gate"]["c_vdd"])
            self.c_gd = float(record["gate"]["c_gd"])
            self.net = {}
            for name in ("ramp", "held"):
                net = record["driver"]["net"][name]
                vg = np.array(net["curves"][0]["vgate"], float)
                self.net[name] = (float(net["vd"]), np.array([c["vtrig"] for c in net["curves"]], float), vg,
                                  np.array([np.interp(vg, c["vgate"], c["i"]) for c in net["curves"]], float))
            self.follower = [(c["vd"], np.array(c["vtrig"], float), np.array(c["vgate"], float))
                             for c in record["driver"]["follower"]]
            self.iv = [(c["vd"], np.array(c["vg"], float), np.array(c["i"], float)) for c in record["clamp"]["iv"]]
            self.leak_t = np.array(record["leakage"]["temps"], float)
            self.leak_i = np.array(record["leakage"]["i"], float)
            self.sigma_seg = float(record["spread"]["seg"]["sigma_rel"])
            coupling = record["coupling"]
            self.coupling_trig = np.array(coupling["vtrig"], float)
            self.coupling_gate = np.array(coupling["vgate"], float)
            self.c_vt = np.array(coupling["c_vt"], float)          # [trig][gate]
            self.c_plateau = np.array(coupling["c_trig"], float)
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"the block record is incomplete: {error!r}") from None
        if any(r.shape != (len(self.temps), 8) or np.any(r <= 0) for r in self.r.values()):
            raise ModelError("the detector's R(code) table is not 8 positive values at each temperature")
        if np.any(self.c_gate <= 0) or self.r_pd <= 0 or np.any(self.c_rc["nom"] <= 0):
            raise ModelError("a capacitance or R_pd is not positive")
        shape = (len(self.coupling_trig), len(self.coupling_gate))
        if (min(shape) < 2 or self.c_vt.shape != shape or self.c_plateau.shape != shape
                or np.any(np.diff(self.coupling_trig) <= 0) or np.any(np.diff(self.coupling_gate) <= 0)):
            raise ModelError("TRIG's coupling table is not one value at each rising TRIG and GATE level")
        if not (np.all(self.c_vt > 0) and np.all(self.c_vt <= self.c_plateau)):
            raise ModelError("TRIG's coupling from VDD is not positive and at most TRIG's whole capacitance")

    # ---- the detector -----------------------------------------------------------------------
    def r_code(self, code, temp_c, section="corner"):
        """R(code) at temp_c, linear in temperature between the block run's temperatures; section: the
        kit's res and cap sections of the run (the corner's own, or nom, low, high for the trim view)."""
        if not (isinstance(code, (int, np.integer)) and 0 <= code <= 7):
            raise ModelError(f"code {code!r} is not 0..7")
        return float(np.interp(temp_c, self.temps, self.r[section][:, code]))

    def c_trig(self, temp_c, section="corner"):
        return float(np.interp(temp_c, self.temps, self.c_rc[section])) + self.c_in

    def trig_coupling(self, v_trig, v_gate):
        """(C_VT, C_TRIG) at the TLP plateau's TRIG and GATE, bilinear in the coupling run's table."""
        vts, vgs = self.coupling_trig, self.coupling_gate
        if not (vts[0] <= v_trig <= vts[-1] and vgs[0] <= v_gate <= vgs[-1]):
            raise ModelError(f"TRIG {v_trig:.3f} V, GATE {v_gate:.3f} V are outside the coupling run's table")
        i = int(np.clip(np.searchsorted(vts, v_trig) - 1, 0, len(vts) - 2))
        j = int(np.clip(np.searchsorted(vgs, v_gate) - 1, 0, len(vgs) - 2))
        u, w = (v_trig - vts[i]) / (vts[i + 1] - vts[i]), (v_gate - vgs[j]) / (vgs[j + 1] - vgs[j])
        at = lambda c: float((1 - u) * (1 - w) * c[i, j] + (1 - u) * w * c[i, j + 1]
                             + u * (1 - w) * c[i + 1, j] + u * w * c[i + 1, j + 1])
        return at(self.c_vt), at(self.c_plateau)

    def tau(self, code, temp_c=None):
        """tau(code, T) = R(code, T) x C_trig(T), in seconds (T: the corner's, unless given)."""
        temp_c = self.temp_c if temp_c is None else temp_c
        return self.r_code(code, temp_c) * self.c_trig(temp_c)

    # ---- the follower and the gate ------------------------------------------------------------
    @staticmethod
    def _between(curves, vd, what):
        """(k, w): vd lies between the k-th and (k+1)-th of curves measured at rising drain voltages,
        a fraction w of the way."""
        vds = np.array([c[0] for c in curves])
        if not vds[0] <= vd <= vds[-1]:
            raise ModelError(f"drain {vd:.3f} V is outside the {what}'s runs ({vds[0]}-{vds[-1]} V)")
        k = int(np.clip(np.searchsorted(vds, vd) - 1, 0, len(vds) - 2))
        return k, (vd - vds[k]) / (vds[k + 1] - vds[k])

    def _curve(self, vd):
        """The follower's (V_TRIG, V_GATE) curve at drain voltage vd, linear between the measured ones."""
        k, w = self._between(self.follower, vd, "follower")
        vt = self.follower[k][1]
        return vt, (1 - w) * self.follower[k][2] + w * np.interp(vt, self.follower[k + 1][1], self.follower[k + 1][2])

    def v_gate(self, v_trig, vd):
        """GATE that the follower holds for TRIG at v_trig, its drain at vd (R_pd its only load)."""
        vt, vg = self._curve(vd)
        return float(np.interp(v_trig, vt, vg))

    def v_trig_for(self, v_gate, vd):
        """TRIG needed to hold GATE at v_gate: v_gate + Vth_f(v_gate), body effect included."""
        vt, vg = self._curve(vd)
        if not vg[0] <= v_gate <= vg[-1]:
            raise ModelError(f"GATE {v_gate:.3f} V is outside the follower's curve at {vd:.2f} V")
        keep = np.concatenate(([True], np.diff(vg) > 0))
        return float(np.interp(v_gate, vg[keep], vt[keep]))

    def vth_f(self, v_gate, vd):
        return self.v_trig_for(v_gate, vd) - v_gate

    def c_g(self, v):
        return np.interp(v, self.gate_v, self.c_gate)

    def tau_g(self, v=0.5):
        """R_pd x C_G at v (GATE near the clamp's threshold)."""
        return self.r_pd * float(self.c_g(v))

    # ---- the clamp ---------------------------------------------------------------------------
    def _iv_at(self, vd):
        """The clamp's (V_GATE, log I) curve at drain voltage vd, log-linear between the measured ones."""
        k, w = self._between(self.iv, vd, "clamp")
        vg = self.iv[k][1]
        logi = (1 - w) * np.log(np.maximum(self.iv[k][2], 1e-18)) + w * np.log(
            np.maximum(np.interp(vg, self.iv[k + 1][1], self.iv[k + 1][2]), 1e-18))
        return vg, logi

    def i_clamp(self, v_gate, vd):
        """The array's current at v_gate and drain vd (log-interpolated, so sub-threshold reads right)."""
        vg, logi = self._iv_at(vd)
        return float(np.exp(np.interp(v_gate, vg, logi)))

    def v_gate_for(self, current, vd):
        """GATE at which the array carries `current` with its drain at vd."""
        vg, logi = self._iv_at(vd)
        if not (current > 0 and logi[0] < math.log(current) < logi[-1]):
            raise ModelError(f"{current!r} A is outside the clamp's curve at {vd:.2f} V")
        keep = np.concatenate(([True], np.diff(logi) > 0))
        return float(np.interp(math.log(current), logi[keep], vg[keep]))

    # ---- the figures -------------------------------------------------------------------------
    def rail_tlp(self, code, line_v=None, r_line=R_LINE, t_pulse=T_TLP_S, temp_c=None):
        """Peak rail of a TLP pulse at the macro's ports: (1 + T / tau_p)(V_GATE + Vth_f) / k_c on the line's
        load line, solved by fixed point from the held rail. Returns (rail V, current A, V_GATE V, TRIG V, k_c).

        TRIG's node, C_TRIG dV_T/dt = C_VT dV/dt - V_T / R, from an unpowered start gives the rail
        V = V_T C_TRIG / C_VT + (1 / (R C_VT)) integral of V_T dt, so with V_T held over T the rail is
        V_T (C_TRIG + T / R) / C_VT. Charge on TRIG that VDD does not couple (the variant's C_rc well and
        its follower's gate) leaves TRIG short of the rail after the edge, and the clamp, held by TRIG,
        needs the rail higher by 1 / k_c."""
        temp_c = self.temp_c if temp_c is None else temp_c
        r_code = self.r_code(code, temp_c)
        line_v = self.line_v if line_v is None else line_v
        rail = self.v_held
        for _ in range(200):
            current = (line_v - rail) / r_line
            vg = self.v_gate_for(current, rail)
            v_trig = self.v_trig_for(vg, rail)
            c_vt, c_plateau = self.trig_coupling(v_trig, vg)
            new = v_trig * (c_plateau + t_pulse / r_code) / c_vt
            if abs(new - rail) < 1e-7:
                return new, current, vg, v_trig, c_vt / c_plateau
            rail = 0.5 * rail + 0.5 * new
        raise ModelError("the TLP rail did not settle")

    def on_time(self, code, v_held=None, t_max=50e-6):
        """How long the clamp stays above I_OFF after an unpowered edge that holds the rail at v_held:
        GATE's node equation integrated with steps a tenth of its own time constant."""
        v_held = self.v_held if v_held is None else v_held
        tau, v_off = self.tau(code), self.v_gate_for(I_OFF, v_held)
        v, t = self.v_gate(v_held, v_held), 0.0
        while v > v_off:
            trig = v_held * math.exp(-t / tau)
            i = self.i_net("held", trig, v, v_held)
            g = abs(self.i_net("held", trig, v + 1e-3, v_held) - i) / 1e-3
            c = float(self.c_g(v))
            dt = min(0.1 * c / max(g, 1e-12), 0.02 * tau, 20e-9)
            if t > t_max:
                raise ModelError(f"GATE is still above {v_off:.3f} V after {t_max * 1e6:g} us")
            step = dt * i / c
            if v + step <= v_off:
                return t + dt * (v - v_off) / (v - (v + step))
            v, t = v + step, t + dt
        return t

    def ramp_current(self, code, vdd=None, t_ramp=RAMP_S):
        """Macro current at the end of a 0-to-vdd ramp of t_ramp: clamp, detector and junction terms."""
        vdd = self.ramp_v if vdd is None else vdd
        tau, slope = self.tau(code), vdd / t_ramp
        v_t = tau * slope * (1 - math.exp(-t_ramp / tau))
        v_g = self.v_gate_ramp(v_t, self.c_gd * slope * (1 - math.exp(-t_ramp / self.tau_g())), vdd)
        clamp = self.i_clamp(v_g, vdd)
        return clamp + v_t / self.r_code(code, self.temp_c) + self.c_vdd * slope

    def i_net(self, table, v_trig, v_gate, vd):
        """The driver's net current into GATE held at v_gate with TRIG at v_trig (M_f's less R_pd's and
        M_d's), bilinear in the measured table ("ramp" at the ramp's top, "held" at the held rail)."""
        table_vd, vts, vgs, cur = self.net[table]
        if abs(vd - table_vd) > 1e-9:
            raise ModelError(f"the driver's {table} runs are at {table_vd} V, not {vd} V")
        if not (vts[0] <= v_trig <= vts[-1] and vgs[0] <= v_gate <= vgs[-1]):
            raise ModelError(f"TRIG {v_trig:.3f} V, GATE {v_gate:.3f} V are outside the driver's {table} runs")
        k = int(np.clip(np.searchsorted(vts, v_trig) - 1, 0, len(vts) - 2))
        w = (v_trig - vts[k]) / (vts[k + 1] - vts[k])
        return float((1 - w) * np.interp(v_gate, vgs, cur[k]) + w * np.interp(v_gate, vgs, cur[k + 1]))

    def v_gate_ramp(self, v_trig, i_coupled, vdd):
        """GATE during a ramp: the driver's net current and the coupled current balance."""
        balance = lambda vg: self.i_net("ramp", v_trig, vg, vdd) + i_coupled
        lo, hi = 0.0, float(self.net["ramp"][2][-1])
        if balance(lo) < 0 or balance(hi) > 0:
            raise ModelError("GATE's balance during the ramp has no root inside the driver's runs")
        for _ in range(60):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if balance(mid) > 0 else (lo, mid)
        return (lo + hi) / 2

    def leakage_fit(self, fit_temps=(-40.0, 27.0, 105.0)):
        """(I_0, I_1, E_a) of I(T) = I_0 + I_1 exp(-E_a / kT) through the leakage at fit_temps."""
        pts = [(t, float(np.interp(t, self.leak_t, self.leak_i))) for t in fit_temps]
        if any(t not in self.leak_t for t, _ in pts) or any(i <= 0 for _, i in pts):
            raise ModelError(f"the leakage run lacks a positive current at {fit_temps}")
        x = [1 / (K_B * (t + 273.15)) for t, _ in pts]
        (x0, i0), (x1, i1), (x2, i2) = sorted(zip(x, [i for _, i in pts]))   # hottest first

        def floor_and_scale(ea):
            e0, e2 = math.exp(-ea * x0), math.exp(-ea * x2)
            i_1 = (i0 - i2) / (e0 - e2)
            return i2 - i_1 * e2, i_1

        def residual(ea):
            floor, scale = floor_and_scale(ea)
            return floor + scale * math.exp(-ea * x1) - i1
        lo, hi = 0.05, 2.0
        if residual(lo) * residual(hi) > 0:
            raise ModelError("no activation energy in 0.05-2 eV fits the leakage")
        for _ in range(100):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if residual(lo) * residual(mid) > 0 else (lo, mid)
        ea = (lo + hi) / 2
        floor, scale = floor_and_scale(ea)
        return floor, scale, ea

    def leakage(self, temp_c, fit=None):
        i_0, i_1, e_a = fit or self.leakage_fit()
        return i_0 + i_1 * math.exp(-e_a / (K_B * (temp_c + 273.15)))

    # ---- the trim view -----------------------------------------------------------------------
    def kit_range(self):
        """The res and cap factors of the kit's low and high sections against nominal (code 4, 27 C)."""
        r = {s: self.r_code(4, 27.0, s) for s in ("low", "nom", "high")}
        c = {s: float(np.interp(27.0, self.temps, self.c_rc[s])) for s in ("low", "nom", "high")}
        return (r["low"] / r["nom"], r["high"] / r["nom"]), (c["low"] / c["nom"], c["high"] / c["nom"])

    def tau_die(self, code, temp_c, k_res, k_cap, ratio=None):
        """tau of a die whose resistors are k_res and MIM k_cap of nominal; ratio: its chain's mismatch."""
        r = k_res * np.array([self.r_code(c, temp_c, "nom") for c in range(8)])[code]
        if ratio is not None:
            r = r * ratio
        c_rc = float(np.interp(temp_c, self.temps, self.c_rc["nom"]))
        return r * (k_cap * c_rc + self.c_in)

    def trim_sweep(self, n=161, fit_pct=FIT_PCT, temps=TRIM_TEMPS):
        """Worst |tau - 300| / 300 after the production trim over res x cap (every code boundary), the
        fit's error of either sign, and three sigma of the chain's mismatch. Returns (worst %, case)."""
        (r_lo, r_hi), (c_lo, c_hi) = self.kit_range()
        k_res, k_cap = (g.ravel() for g in np.meshgrid(np.linspace(r_lo, r_hi, n), np.linspace(c_lo, c_hi, n)))
        # and the dies whose read tau(4) sits just either side of each code boundary, along res at each cap
        bounds = [26 * trim.TARGET_NS / (33 - 2 * c) for c in range(7)]
        extra = [(b * f / (1 + e / 100) / (self.tau_die(4, 27.0, 1.0, kc) * 1e9), kc)
                 for kc in np.linspace(c_lo, c_hi, n) for b in bounds for f in (1 - 1e-6, 1 + 1e-6)
                 for e in (-fit_pct, 0.0, fit_pct)]
        extra = np.array([(kr, kc) for kr, kc in extra if r_lo <= kr <= r_hi])
        k_res, k_cap = np.concatenate((k_res, extra[:, 0])), np.concatenate((k_cap, extra[:, 1]))
        tau4_27 = self.tau_die(4, 27.0, k_res, k_cap) * 1e9
        ratio3 = 3 * self.ratio_sigma()
        worst = (-1.0, None)
        for e in (-fit_pct, 0.0, fit_pct):
            codes = pick_codes(tau4_27 * (1 + e / 100))
            for temp in temps:
                c_rc = float(np.interp(temp, self.temps, self.c_rc["nom"]))
                r_code = np.array([self.r_code(c, temp, "nom") for c in range(8)])
                tau = k_res * r_code[codes] * (k_cap * c_rc + self.c_in) * 1e9
                for sign in (-1, 1):
                    err = np.abs(tau * (1 + sign * ratio3[codes]) - 300.0) / 300.0 * 100
                    k = int(np.argmax(err))
                    if err[k] > worst[0]:
                        worst = (float(err[k]), dict(k_res=float(k_res[k]), k_cap=float(k_cap[k]),
                                                     rc=float(k_res[k] * k_cap[k]), temp_c=temp, code=int(codes[k]),
                                                     fit_pct=e, mismatch_sigma=3 * sign,
                                                     tau4_27_ns=float(tau4_27[k]), tau_ns=float(tau[k])))
        return worst

    def ratio_sigma(self):
        """Relative sigma of R(code) / R(4) from the unit segments' mismatch, each code (0 at code 4)."""
        units = self._units()
        sig = []
        for c in range(8):
            a, b = units[c], units[4]
            both = np.minimum(a, b)
            only_a, only_b = a - both, b - both
            # R(c)/R(4) - 1 ~ sum(d_a)/n_a - sum(d_b)/n_b; shared units partly cancel
            na, nb = a.sum(), b.sum()
            var = (both.sum() * (1 / na - 1 / nb) ** 2 + only_a.sum() / na ** 2 + only_b.sum() / nb ** 2)
            sig.append(self.sigma_seg * math.sqrt(var))
        return np.array(sig)

    @staticmethod
    def _units():
        """Unit segments in the chain at each code, by group (fixed, TRIM2's, TRIM1's, TRIM0's), as drawn."""
        return np.array([[10, 0 if c >> 2 & 1 else 4, 0 if c >> 1 & 1 else 2, 0 if c & 1 else 1]
                         for c in range(8)], float)

    def trim_monte_carlo(self, dies=MC_DIES, seed=MC_SEED, fit_pct=FIT_PCT):
        """|error| of many dies after trim, each at the worse of -40 and 105 C: res and cap uniform over the
        kit's sections, the fit's error uniform within its budget, every unit segment its own draw."""
        rng = np.random.default_rng(seed)
        (r_lo, r_hi), (c_lo, c_hi) = self.kit_range()
        k_res, k_cap = rng.uniform(r_lo, r_hi, dies), rng.uniform(c_lo, c_hi, dies)
        fit = rng.uniform(-fit_pct, fit_pct, dies) / 100
        units = self._units()
        delta = rng.normal(0.0, self.sigma_seg, (dies, 17))        # 17 unit segments: 10, 4, 2, 1
        groups = [slice(0, 10), slice(10, 14), slice(14, 16), slice(16, 17)]
        group_sum = np.stack([(1 + delta[:, g]).sum(axis=1) for g in groups], axis=1)   # dies x 4
        chain = lambda c: (group_sum * (units[c] > 0)).sum(axis=1) / units[c].sum()      # R(c) / nominal R(c)
        tau4 = self.tau_die(4, 27.0, k_res, k_cap) * chain(4) * 1e9
        codes = pick_codes(tau4 * (1 + fit))
        worst = np.zeros(dies)
        for temp in (-40.0, 105.0):
            c_rc = float(np.interp(temp, self.temps, self.c_rc["nom"]))
            r_code = np.array([self.r_code(c, temp, "nom") for c in range(8)])
            mism = np.stack([chain(c) for c in range(8)], axis=1)[np.arange(dies), codes]
            tau = k_res * r_code[codes] * mism * (k_cap * c_rc + self.c_in) * 1e9
            worst = np.maximum(worst, np.abs(tau - 300.0) / 300.0 * 100)
        return float(worst.mean()), float(worst.std(ddof=1)), float(worst.max())

    def pretrim_range(self):
        """tau at code 4 over the kit's res x cap range and -40 to 105 C: the spread before trim, in %."""
        (r_lo, r_hi), (c_lo, c_hi) = self.kit_range()
        taus = [self.tau_die(4, t, kr, kc) * 1e9 for t in TRIM_TEMPS for kr in (r_lo, r_hi) for kc in (c_lo, c_hi)]
        return max(err_pct(t, 300.0) for t in taus)


def pick_codes(tau4_ns):
    """nildar.trim.pick_code for many dies at once: the nearest tau(code) to the target, ties to the
    lower code (argmin keeps the first)."""
    tau4_ns = np.asarray(tau4_ns, float)
    if not np.all(np.isfinite(tau4_ns) & (tau4_ns > 0)):
        raise ModelError("a die's tau(4) is not a positive number")
    miss = np.round(np.abs(trim.tau_of_code(tau4_ns[:, None], np.arange(8)[None, :]) - trim.TARGET_NS), 6)
    return np.argmin(miss, axis=1)


def figures(model, extracted=None, tlp_code=None):
    """Every figure that the model bench prints; `extracted`: the extracted tlp run's figures."""
    out = {}
    for c in range(8):
        out[f"tau_code{c}_ns"] = model.tau(c) * 1e9
        out[f"on_time_code{c}_us"] = model.on_time(c) * 1e6
    out["tau4_27c_ns"] = model.tau(4, 27.0) * 1e9
    out["tau_g_ns"] = model.tau_g() * 1e9
    out["r_pd_kohm"] = model.r_pd / 1e3
    out["ru_kohm"] = (model.r_code(0, model.temp_c) - model.r_code(7, model.temp_c)) / 7 / 1e3
    out["c_trig_pf"] = model.c_trig(model.temp_c) * 1e12
    codes = sorted({4, tlp_code if tlp_code is not None else 4})
    rails = {c: model.rail_tlp(c) for c in codes}
    worst = max(codes, key=lambda c: (rails[c][0], c))
    rail, current, vg, vt, k = rails[worst]
    c_vt, c_plateau = model.trig_coupling(vt, vg)
    out |= {"rail_model_v": rail, "rail_model_die_v": rail + current * model.r_bus, "bus_mv": current * model.r_bus * 1e3,
            "i_tlp_model_a": current, "vgate_model_v": vg, "vtrig_model_v": vt, "rail_model_code": worst,
            "trig_coupling": k, "c_vt_pf": c_vt * 1e12, "c_trig_plateau_pf": c_plateau * 1e12}
    out["ramp_model_ma"] = model.ramp_current(tlp_code if tlp_code is not None else 4) * 1e3   # the picked code
    fit = model.leakage_fit()
    out["leak_ea_ev"] = fit[2]
    for t in (-40, 27, 105):
        out[f"leak_{'m40' if t < 0 else t}c_ua"] = model.leakage(t, fit) * 1e6
    out["leak_check_err_pct"] = max(err_pct(model.leakage(t, fit), float(np.interp(t, model.leak_t, model.leak_i)))
                                    for t in (0.0, 70.0))
    worst_pct, case = model.trim_sweep()
    out |= {"trim_worst_pct": worst_pct, "trim_worst_rc": case["rc"], "trim_worst_res": case["k_res"],
            "trim_worst_cap": case["k_cap"], "trim_worst_temp_c": case["temp_c"], "trim_worst_code": case["code"],
            "trim_worst_fit_pct": case["fit_pct"], "trim_worst_mismatch_sigma": case["mismatch_sigma"]}
    mean, sigma, top = model.trim_monte_carlo()
    out |= {"trim_mc_mean_pct": mean, "trim_mc_sigma_pct": sigma, "trim_3sigma_pct": mean + 3 * sigma,
            "trim_mc_max_pct": top, "pretrim_worst_pct": model.pretrim_range(), "seg_sigma_pct": model.sigma_seg * 100}
    if extracted is not None:
        # both macros' sign-offs simulate their drawn cells extracted
        out["rail_extracted_v"] = extracted["rail_peak_v"]
        out["rail_err_pct"] = err_pct(rail, extracted["rail_peak_v"])
        out["tau4_tester_ns"] = extracted["tau4_tester_ns"]
        out["tau4_err_pct"] = err_pct(out["tau4_27c_ns"], extracted["tau4_tester_ns"])
    return out, case


def main(argv=None):
    """python3 -m nildar.model [--macro NAME], a signoff command bench: the block runs, the tlp bench's
    trimmed run on the configuration's netlist, the figures."""
    argv = sys.argv[1:] if argv is None else list(argv)
    macro = "nildar"
    if len(argv) == 2 and argv[0] == "--macro" and argv[1] in MACROS:
        argv, macro = [], argv[1]
    if argv:
        print(f"usage: python3 -m nildar.model [--macro {'|'.join(MACROS)}]   (a signoff command bench; "
              "SIGNOFF_DIR, _HEADER, _NETLIST set)", file=sys.stderr)
        return 2
    try:
        env = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "VDD", "TEMP")}
        missing = [name for name, value in env.items() if not value]
        if missing:
            raise ModelError("SIGNOFF_" + ", SIGNOFF_".join(missing) + " not set: run under signoff, or set them")
        folder = Path(env["DIR"])
        record = blocks.run_all(folder / "blocks", env["HEADER"], env["NETLIST"], float(env["VDD"]), float(env["TEMP"]),
                                macro)
        params = dict(trimrun.environment_params(), itlp=1.33)
        extracted = trimrun.run("tlp", folder / "tlp", env["HEADER"], env["NETLIST"], params, macro)
        out, case = figures(Model(record), extracted, int(extracted["code"]))
        out["code"] = extracted["code"]
        (folder / "model.json").write_text(json.dumps(out, indent=1))
    except (ModelError, blocks.BlockError, trimrun.RunError, trim.TrimError, OSError) as error:
        print(f"Error: model: {error}", file=sys.stderr)
        return 2
    print(f"# trim view's worst die: res x{case['k_res']:.3f}, cap x{case['k_cap']:.3f}, {case['temp_c']:g} C, "
          f"code {case['code']}, fit {case['fit_pct']:+g} %, mismatch {case['mismatch_sigma']:+d} sigma", file=sys.stderr)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
