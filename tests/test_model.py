"""Known answers for nildar.model and the readers of nildar.blocks: synthetic block records whose
equations have closed forms, the trim view's picks in both orders, and refusals of bad records."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from nildar import blocks, model, trim

CASES = Path(__file__).parent / "cases" / "model"
RU, C_RC, C_IN, C_GD = 6.2e3, 3.6e-12, 0.08e-12, 1.5e-12
VT_CLAMP, K_CLAMP, VTH_F = 0.5, 2.0, 0.5          # clamp I = K (Vg - Vt)^2 above Vt; follower Vth_f constant


def i_follower(v_trig, v_gate):
    """The synthetic follower's sub-threshold current into GATE."""
    return 1e-9 * np.exp((v_trig - v_gate - 0.3) / 0.04)


def i_diode(v_gate, v_trig):
    """The synthetic M_d: GATE drains into TRIG above a 0.4 V threshold."""
    return 1e-6 * np.exp(np.minimum(v_gate - v_trig - 0.4, 0.3) / 0.04)


def record(r_units=None, rpd=140e3, c_gate=8e-12, tempco=0.0, leak=(0.5e-9, 2e-3, 0.5), diode=False, k=1.0):
    """A block record with closed forms: R(code) = (17 - code) Ru (1 + tempco (T - 27)), a constant GATE
    capacitance, a square-law clamp independent of its drain, a follower with a constant Vth_f, TRIG's
    coupling from VDD a constant k of its capacitance, and leakage I0 + I1 exp(-Ea / kT)."""
    units = np.arange(17, 9, -1) if r_units is None else np.asarray(r_units)
    temps = [-40.0, 27.0, 105.0]
    det = lambda k_r, k_c: {"temps": temps, "r": [list(units * RU * k_r * (1 + tempco * (t - 27))) for t in temps],
                            "c": [C_RC * k_c] * 3}
    vg = np.round(np.arange(0, 3.0001, 0.01), 4)
    i = np.where(vg > VT_CLAMP, K_CLAMP * (vg - VT_CLAMP) ** 2, 1e-9 * np.exp((vg - VT_CLAMP) / 0.04))
    vt = np.round(np.arange(0, 4.0001, 0.01), 4)
    follower = [{"vd": vd, "vtrig": list(vt), "vgate": list(np.maximum(vt - VTH_F, 0) + 1e-6 * vt)}
                for vd in blocks.DRIVER_VD]
    net = {}
    for name, (vd, levels, top, step) in blocks.NET.items():
        net_vg = np.round(np.arange(0, top + step / 2, step), 4)
        net[name] = {"vd": vd, "curves": [{"vtrig": vt_, "vgate": list(net_vg), "i": list(
            i_follower(vt_, net_vg) - net_vg / rpd - (i_diode(net_vg, vt_) if diode else 0))} for vt_ in levels]}
    i0, i1, ea = leak
    lt = [-40.0, 0.0, 27.0, 70.0, 105.0]
    return {"vdd": 1.8, "temp_c": 27.0,
            "detector": {"corner": det(1, 1), "nom": det(1, 1), "low": det(0.85, 0.89), "high": det(1.14, 1.115)},
            "driver": {"follower": follower, "rpd_ohm": [rpd, rpd], "net": net},
            "coupling": coupling(lambda vt, vg: k * (C_RC + C_IN), lambda vt, vg: C_RC + C_IN),
            "gate": {"vg": list(blocks.GATE_V), "cg": [c_gate] * len(blocks.GATE_V), "gg": [1 / rpd] * len(blocks.GATE_V),
                     "c_vdd": 5e-12, "c_trig": C_IN, "c_gd": C_GD},
            "clamp": {"iv": [{"vd": vd, "vg": list(vg), "i": list(i)} for vd in blocks.CLAMP_VD]},
            "leakage": {"temps": lt, "i": [i0 + i1 * math.exp(-ea / (model.K_B * (t + 273.15))) for t in lt]},
            "spread": {"seg": {"mean": RU, "sigma_rel": 0.01, "n": 32}, "cap": {"mean": 1.8e-12, "sigma_rel": 0.001, "n": 16},
                       "ron": {"mean": 80.0, "sigma_rel": 0.005, "n": 16}}}


def coupling(c_vt, c_trig, vtrig=tuple(np.arange(0.5, 4.51, 0.5)), vgate=tuple(np.arange(0.0, 3.01, 0.5))):
    """A coupling table of C_VT and C_TRIG, each a function of TRIG and GATE."""
    return {"dv": 1.0, "vtrig": list(vtrig), "vgate": list(vgate),
            "c_vt": [[c_vt(vt, vg) for vg in vgate] for vt in vtrig],
            "c_trig": [[c_trig(vt, vg) for vg in vgate] for vt in vtrig]}


def test_err_pct_is_a_magnitude_of_either_sign():
    assert model.err_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.err_pct(1.8, 2.0) == pytest.approx(10.0)
    assert model.err_pct(4.0, 2.0) == pytest.approx(100.0)          # a factor of 2 reads as 100 %
    with pytest.raises(model.ModelError):
        model.err_pct(1.0, -2.0)
    with pytest.raises(model.ModelError):
        model.err_pct(float("nan"), 2.0)


def test_tau_is_r_of_code_times_c_on_trig():
    m = model.Model(record())
    assert m.tau(4) == pytest.approx(13 * RU * (C_RC + C_IN))
    assert m.tau(7) / m.tau(0) == pytest.approx(10 / 17)             # the longer tau is the lower code
    with pytest.raises(model.ModelError):
        m.tau(8)


def test_on_time_through_r_pd_is_an_exponential_and_m_d_shortens_it_with_tau():
    m = model.Model(record(rpd=100e3, c_gate=10e-12))
    assert m.tau_g() == pytest.approx(1e-6)
    v0, v_off = 2.5 - VTH_F, VT_CLAMP + math.sqrt(model.I_OFF / K_CLAMP)
    # no M_d: GATE falls from 2.0 V through R_pd alone (the follower lets go as TRIG falls)
    assert m.on_time(4) == pytest.approx(1e-6 * math.log(v0 / v_off), rel=0.01)
    with_d = model.Model(record(rpd=100e3, c_gate=10e-12, diode=True))
    # M_d takes GATE down with TRIG: shorter, and longer at the longer tau (code 0) than at code 7
    assert with_d.on_time(7) < with_d.on_time(0) < m.on_time(4)


def test_tlp_rail_solves_the_equation_on_the_load_line():
    m = model.Model(record())
    rail, current, vg, vt, k = m.rail_tlp(4)
    tau = m.tau(4)
    assert current == pytest.approx((model.TLP_LINE_V - rail) / model.R_LINE)
    assert vg == pytest.approx(VT_CLAMP + math.sqrt(current / K_CLAMP), abs=2e-3)
    assert vt == pytest.approx(vg + VTH_F, abs=2e-3)
    assert k == pytest.approx(1.0)
    assert rail == pytest.approx((1 + model.T_TLP_S / tau) * (vg + VTH_F), rel=1e-5)
    # a longer tau (code 0) charges C_trig less: a lower rail
    assert m.rail_tlp(0)[0] < rail < m.rail_tlp(7)[0]


def test_tlp_rail_rises_by_one_over_trigs_coupling():
    full, part = model.Model(record()), model.Model(record(k=0.8))
    rail, current, vg, vt, k = part.rail_tlp(4)
    assert k == pytest.approx(0.8)
    assert rail == pytest.approx((1 + model.T_TLP_S / part.tau(4)) * vt / 0.8, rel=1e-5)
    # a fifth of TRIG's charge uncoupled lifts the rail by a quarter, less the line's small give
    assert rail / full.rail_tlp(4)[0] == pytest.approx(1.25, rel=0.01)


def test_tlp_rail_takes_the_plateaus_capacitance_not_the_standby_one():
    # C_TRIG on the plateau twice the standby figure: tau_p doubles and T / tau_p halves, at k = 1
    rec = record()
    rec["coupling"] = coupling(lambda vt, vg: 2 * (C_RC + C_IN), lambda vt, vg: 2 * (C_RC + C_IN))
    m = model.Model(rec)
    rail, _, _, vt, _ = m.rail_tlp(4)
    assert rail == pytest.approx((1 + model.T_TLP_S / (2 * m.tau(4))) * vt, rel=1e-5)


def test_trig_coupling_is_bilinear_in_trig_and_gate():
    rec = record()
    rec["coupling"] = coupling(lambda vt, vg: (1 + 0.1 * vt + 0.2 * vg) * 1e-12, lambda vt, vg: 5e-12)
    m = model.Model(rec)
    assert m.trig_coupling(2.3, 1.7)[0] == pytest.approx((1 + 0.23 + 0.34) * 1e-12)
    assert m.trig_coupling(1.7, 2.3)[0] == pytest.approx((1 + 0.17 + 0.46) * 1e-12)   # TRIG and GATE not swapped
    assert m.trig_coupling(2.3, 1.7)[1] == pytest.approx(5e-12)
    with pytest.raises(model.ModelError, match="outside"):
        m.trig_coupling(4.6, 1.0)
    with pytest.raises(model.ModelError, match="outside"):
        m.trig_coupling(2.0, -0.1)


@pytest.mark.parametrize("table", [
    None,                                                                          # no coupling run
    coupling(lambda vt, vg: 6e-12, lambda vt, vg: 5e-12),                          # more coupled than there is
    coupling(lambda vt, vg: -1e-12, lambda vt, vg: 5e-12),                         # a sign slip
    coupling(lambda vt, vg: 4e-12, lambda vt, vg: 5e-12, vtrig=(3.0, 2.0, 1.0)),   # levels not rising
    coupling(lambda vt, vg: 4e-12, lambda vt, vg: 5e-12, vtrig=(2.0,)),            # one level: no table
])
def test_a_missing_or_garbled_coupling_run_fails(table):
    rec = record()
    if table is None:
        del rec["coupling"]
    else:
        rec["coupling"] = table
    with pytest.raises(model.ModelError):
        model.Model(rec)
    if table is not None:
        rec["coupling"]["c_vt"] = rec["coupling"]["c_vt"][:-1]
        with pytest.raises(model.ModelError):
            model.Model(rec)


def test_ramp_current_terms():
    m = model.Model(record())
    tau, slope = m.tau(4), 1.98 / 2e-6
    v_t = tau * slope * (1 - math.exp(-2e-6 / tau))
    i_c = C_GD * slope * (1 - math.exp(-2e-6 / (140e3 * 8e-12)))
    lo, hi = 0.0, 1.0                       # GATE where the follower and the coupled current meet R_pd
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if i_follower(v_t, mid) + i_c > mid / 140e3 else (lo, mid)
    v_g = (lo + hi) / 2
    assert v_g == pytest.approx(m.v_gate_ramp(v_t, i_c, 1.98), abs=2e-3)
    assert v_g > i_c * 140e3 * 0.99                          # the coupling alone lifts GATE this far
    clamp = 1e-9 * math.exp((v_g - VT_CLAMP) / 0.04)
    expected = clamp + v_t / (13 * RU) + 5e-12 * slope
    assert m.ramp_current(4) == pytest.approx(expected, rel=0.05)
    with pytest.raises(model.ModelError):
        m.ramp_current(4, vdd=1.8)                           # the driver's runs are at 1.98 V only


def test_leakage_fit_recovers_its_activation_energy():
    m = model.Model(record(leak=(0.5e-9, 2e-3, 0.5)))
    i0, i1, ea = m.leakage_fit()
    assert ea == pytest.approx(0.5, rel=1e-4)
    assert i0 == pytest.approx(0.5e-9, rel=1e-3)
    assert m.leakage(70.0) == pytest.approx(0.5e-9 + 2e-3 * math.exp(-0.5 / (model.K_B * 343.15)), rel=1e-4)
    assert m.leakage(105.0) > m.leakage(27.0) > m.leakage(-40.0)


def test_pick_codes_matches_the_procedure_in_both_orders():
    taus = np.array([260.0, 340.0, 297.4])
    assert list(model.pick_codes(taus)) == [trim.pick_code(t) for t in taus]
    assert list(model.pick_codes(taus[::-1])) == [trim.pick_code(t) for t in taus[::-1]]
    assert model.pick_codes([260.0])[0] != model.pick_codes([340.0])[0]
    with pytest.raises(model.ModelError):
        model.pick_codes([-1.0])


def test_trim_sweep_finds_the_worst_die_of_a_tempco():
    flat = model.Model(record(tempco=0.0))
    worst, case = flat.trim_sweep(n=41, fit_pct=0.0)
    # no tempco, no fit error: the worst die sits half a step off, at most 1 / (2 x 10.5) of tau
    assert worst <= 100 / 21 + 3 * 100 * flat.ratio_sigma().max() + 1.0
    hot = model.Model(record(tempco=1e-3))
    worst_hot, case_hot = hot.trim_sweep(n=41, fit_pct=0.0)
    assert worst_hot > worst and case_hot["temp_c"] in (-40.0, 105.0)


def test_swapped_trim_weights_fail_the_trim_view():
    # TRIM2 shorts 2 Ru and TRIM1 4 Ru: R(code) in units, as the planted fault draws it
    units = [17 - (2 * (c >> 2 & 1) + 4 * (c >> 1 & 1) + (c & 1)) for c in range(8)]
    good, _ = model.Model(record()).trim_sweep(n=41)
    bad, case = model.Model(record(r_units=units)).trim_sweep(n=41)
    assert good < 15.0 < bad


def test_figures_compare_with_the_extracted_rail_of_either_sign():
    m = model.Model(record())
    rail = m.rail_tlp(4)[0]
    for extracted in (rail * 1.05, rail * 0.95):
        out, _ = model.figures(m, {"rail_peak_v": extracted, "tau4_tester_ns": m.tau(4, 27.0) * 1e9}, 4)
        assert out["rail_err_pct"] == pytest.approx(abs(rail - extracted) / extracted * 100)


def test_a_garbled_or_missing_record_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.load(tmp_path / "none.json")
    with pytest.raises(blocks.BlockError):
        blocks.load(CASES / "blocks_garbled.json")
    with pytest.raises(blocks.BlockError):
        blocks.load(CASES / "blocks_no_clamp.json")
    with pytest.raises(blocks.BlockError, match="coupling"):
        blocks.load(CASES / "blocks_no_coupling.json")
    bad = record()
    bad["detector"]["nom"]["r"] = bad["detector"]["nom"]["r"][:2]
    with pytest.raises(model.ModelError):
        model.Model(bad)
    del bad["gate"]
    with pytest.raises(model.ModelError):
        model.Model(bad)


def test_header_variants_refuse_a_header_that_is_not_the_kits():
    text = (CASES / "header_nokit.spice").read_text()
    with pytest.raises(blocks.BlockError):
        blocks.header_variant(text, "low")
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_on(text)
    good = (CASES / "header_tt.spice").read_text()
    low = blocks.header_variant(good, "low")
    assert "parameters_res_low.spice" in low and "rescap/res_low__cap_low.spice" in low and "_nom" not in low
    assert ".param MC_MM_SWITCH=1" in blocks.mismatch_on(good)


def test_the_variant_takes_its_own_line_bus_and_held_rail():
    rec = record()
    assert model.Model(rec).line_v == pytest.approx(70.5) and model.Model(rec).r_bus == model.R_BUS
    rec["macro"] = "nildar_3v3"
    m = model.Model(rec)
    assert m.line_v == pytest.approx(72.5) and m.r_bus == 0.0 and m.v_held == 4.5 and m.ramp_v == 3.63
    rec["macro"] = "nildar_9v9"
    with pytest.raises(model.ModelError, match="macro"):
        model.Model(rec)


def test_block_profiles_name_each_macros_cells():
    assert blocks.profile("nildar").leaves == ("nildar_rc_detector", "nildar_driver", "nildar_clamp")
    p = blocks.profile("nildar_3v3")
    assert p.leaves == ("nildar_3v3_rc_detector", "nildar_3v3_driver", "nildar_3v3_clamp") and p.net["ramp"][0] == 3.63
    assert p.net["held"][0] == model.MACROS["nildar_3v3"]["v_held"]   # the held rail's table is where the model asks
    assert blocks.profile("nildar").net["held"][0] == model.MACROS["nildar"]["v_held"]
    with pytest.raises(blocks.BlockError):
        blocks.profile("nildar_9v9")
