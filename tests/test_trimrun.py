"""Known answers for nildar.trimrun: straps, the deck it writes, the temperature, the worse of two runs."""
import shutil
from pathlib import Path

import pytest

from nildar import trimrun
from nildar.trimrun import RunError

CASES = Path(__file__).parent / "cases"


def test_straps_follow_the_code_bits():
    assert trimrun.straps(4) == ["vdd_mac", "vss_die", "vss_die"]   # TRIM2 = VDD: 4 Ru shorted
    assert trimrun.straps(3) == ["vss_die", "vdd_mac", "vdd_mac"]
    assert trimrun.straps(0) == ["vss_die"] * 3 and trimrun.straps(7) == ["vdd_mac"] * 3
    for bad in (-1, 8, 4.0, "4"):
        with pytest.raises(RunError):
            trimrun.straps(bad)


def test_body_sets_straps_and_params_and_drops_models():
    lines = trimrun.body(CASES / "trimrun_deck.sp", 6, {"itlp": 2.0, "cdec_pf": 20})
    text = "\n".join(lines)
    assert "Xdut vdd_mac vss_die vdd_mac vdd_mac vss_die nildar" in lines
    assert ".lib" not in text and "build/netlist" not in text and "netlist/nildar.spice" not in text
    assert ".param vdd=1.8 itlp=2.0" in lines                # a row's value replaces the deck's
    assert ".param vtlp={50*itlp+4.0}" in lines              # an expression of it is kept
    assert ".param cdec_pf=20" in lines                      # the fixture is read in, and set too
    assert not lines[0].startswith("* Nildar")               # the title is the caller's


@pytest.mark.parametrize("case", ["trimrun_no_macro.sp", "trimrun_two_macros.sp"])
def test_body_refuses_a_deck_without_one_macro_line(case):
    with pytest.raises(RunError, match="macro line"):
        trimrun.body(CASES / case, 4, {})


def test_header_at_replaces_the_one_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=3\n.temp -40\n.param vdd=1.62\n")
    assert trimrun.header_at(header, 27) == ".option seed=3\n.temp 27\n.param vdd=1.62\n"
    for text in (".option seed=3\n", ".temp 27\n.temp 105\n"):
        header.write_text(text)
        with pytest.raises(RunError, match=".temp"):
            trimrun.header_at(header, 27)


def test_worse_picks_the_larger_in_both_orders():
    low, high = {"rail_peak_v": 2.5, "code": 1}, {"rail_peak_v": 2.7, "code": 2}
    assert trimrun.worse(low, high, "rail_peak_v") is high
    assert trimrun.worse(high, low, "rail_peak_v") is high
    with pytest.raises(RunError, match="no figure"):
        trimrun.worse({}, high, "rail_peak_v")


def test_params_from_the_environment(monkeypatch):
    for key in list(__import__("os").environ):
        if key.startswith("SIGNOFF_"):
            monkeypatch.delenv(key)
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    monkeypatch.setenv("SIGNOFF_CDEC_PF", "10000")
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    assert trimrun.environment_params() == {"vdd": "1.98", "cdec_pf": "10000"}


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_a_failing_simulation_raises(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("* no cells\n")
    with pytest.raises(RunError, match="ngspice failed"):
        trimrun.simulate(tmp_path / "run", CASES / "trimrun_deck.sp", 4, {}, header, netlist, "test")
    # the plots read the code back from the title that ngspice prints as its circuit line
    from nildar import plots
    title = (tmp_path / "run" / "run.sp").read_text().splitlines()[0]
    assert plots.RUN_CODE.findall("Circuit: " + title) == ["4"]


def test_main_without_signoff_variables_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trimrun.main(["tlp"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert trimrun.main([]) == 2


def test_body_renames_the_macro_and_sets_its_deck_parameters():
    lines = trimrun.body(CASES / "trimrun_deck.sp", 4, {"itlp": 2.0}, macro="nildar_3v3")
    assert "Xdut vdd_mac vss_die vdd_mac vss_die vss_die nildar_3v3" in lines
    assert ".param vdd=1.8 itlp=2.0" in lines
    leaves = trimrun.body(CASES / "trimrun_leaves.sp", 4, {}, macro="nildar_3v3", need_macro=False)
    assert "Xdet vdd_mac vss_die trig vdd_mac vss_die vss_die nildar_3v3_rc_detector" in leaves
    assert "Xdrv vdd_mac vss_die trig gate nildar_3v3_driver" in leaves and "Xcl vdd_mac vss_die gate nildar_3v3_clamp" in leaves
    assert "Xrd vdd_mac vss_die nildar_3v3_rdiode" in leaves
    assert "Xother a b c clamp_spare" in leaves               # only the leaves' own names move
    assert ".param vdd=1.8 vhold=6.0" in leaves               # the variant's hold voltage
    assert ".param vdd=1.8 vhold=4.0" in trimrun.body(CASES / "trimrun_leaves.sp", 4, {}, need_macro=False)
    assert ".param vdd=1.8 vhold=5.5" in trimrun.body(CASES / "trimrun_leaves.sp", 4, {"vhold": 5.5},
                                                       macro="nildar_3v3", need_macro=False)


def test_body_refuses_an_unknown_macro_and_a_plain_deck_with_two_macros():
    with pytest.raises(RunError, match="no macro"):
        trimrun.body(CASES / "trimrun_deck.sp", 4, {}, macro="nildar_9v9")
    with pytest.raises(RunError, match="macro line"):
        trimrun.body(CASES / "trimrun_two_macros.sp", 4, {}, need_macro=False)
    with pytest.raises(RunError, match="macro line"):
        trimrun.body(CASES / "trimrun_leaves.sp", 4, {})


def test_probes_are_saved_and_printed_after_the_first_analysis():
    deck = ["* t", "Xdut a b c d e nildar_3v3", ".control", "set num_threads=1", "tran 1n 9u", "meas tran x max v(a)",
            "tran 1n 1u", ".endc"]
    lines = trimrun.with_probes(deck, {"imd": "@m.x[id]"}, "spike.sp")
    assert lines[2] == ".save all @m.x[id]" and lines[3] == ".control"
    first = lines.index("tran 1n 9u")
    assert lines[first + 1:first + 5] == ["let imd_abs = abs(@m.x[id])", "meas tran imd_peak max imd_abs",
                                          "let imd_peak_ua = imd_peak*1e6", "print imd_peak_ua"]
    assert lines[-2:] == ["tran 1n 1u", ".endc"] and len(lines) == len(deck) + 5
    assert trimrun.with_probes(deck, {}, "spike.sp") == deck
    assert trimrun.MACROS["nildar"].probes == {} and "imd" in trimrun.MACROS["nildar_3v3"].probes
    for bad in (deck[:2], deck[:4] + [".endc"]):
        with pytest.raises(RunError, match="control block"):
            trimrun.with_probes(bad, {"imd": "@m.x[id]"}, "spike.sp")


def test_main_refuses_a_bad_macro_argument(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trimrun.main(["tlp", "--macro"]) == 2
    assert "usage" in capsys.readouterr().err
    for key in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.setenv(f"SIGNOFF_{key}", "/tmp/x")
    assert trimrun.main(["tlp", "--macro", "nildar_9v9"]) == 2
    assert "no macro" in capsys.readouterr().err


MD = trimrun.MACROS["nildar_3v3"].probes["imd"]
MD_VECTOR = "@m.xdut.xdrv.{}.msky130_fd_pr__nfet_g5v0d10v5[id]"


def test_md_is_found_by_its_nets_in_either_orientation():
    two = trimrun.probe_vector((CASES / "probe" / "md_two_fingers.spice").read_text(), MD)
    assert two == f"({MD_VECTOR.format('x1')} + {MD_VECTOR.format('x2')})"
    one = trimrun.probe_vector((CASES / "probe" / "md_one_finger.spice").read_text(), MD)
    assert one == f"({MD_VECTOR.format('x1')})"


def test_a_driver_without_md_or_without_the_cell_fails():
    with pytest.raises(RunError, match="gate on GATE"):
        trimrun.probe_vector((CASES / "probe" / "md_none.spice").read_text(), MD)
    with pytest.raises(RunError, match="no .subckt nildar_3v3_driver"):
        trimrun.probe_vector(".subckt nildar_driver VDD VSS TRIG GATE\n.ends\n", MD)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_two_fingers_carry_twice_one_finger(tmp_path):
    """GATE held 1.5 V above TRIG: the summed [id] of the two-finger M_d is twice the one finger's."""
    lib = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    peaks = {}
    for case in ("md_one_finger", "md_two_fingers"):
        netlist = CASES / "probe" / f"{case}.spice"
        lines = [f"* {case}", f'.lib "{lib}" tt', f'.include "{netlist}"',
                 ".subckt top GATE TRIG", "Xdrv vdd 0 TRIG GATE nildar_3v3_driver", "Vdd vdd 0 0", ".ends",
                 "Xdut gate trig top", "Vg gate 0 pwl(0 0 10n 1.5)", "Vt trig 0 0",
                 ".control", "set num_threads=1", "tran 1n 20n", ".endc"]
        probes = {"imd": trimrun.probe_vector(netlist.read_text(), MD)}
        peaks[case] = trimrun.run_deck(tmp_path / case, trimrun.with_probes(lines, probes, case))["imd_peak_ua"]
    assert peaks["md_one_finger"] > 1.0
    assert peaks["md_two_fingers"] == pytest.approx(2 * peaks["md_one_finger"], rel=0.01)


def test_a_top_cell_in_the_netlist_replaces_the_hand_written_top(tmp_path):
    leaves, whole = tmp_path / "leaves.spice", tmp_path / "whole.spice"
    leaves.write_text(".subckt nildar_3v3_clamp VDD VSS GATE\n.ends\n")
    whole.write_text(".subckt nildar_3v3 VDD VSS TRIM2 TRIM1 TRIM0\n.ends\n")
    deck = trimrun.BENCHES / "tlp.sp"
    top = f'.include "{trimrun.MACROS["nildar_3v3"].top}"'
    assert top in trimrun.deck_lines(deck, 4, {}, "h.spice", leaves, "n", "nildar_3v3")
    assert top not in trimrun.deck_lines(deck, 4, {}, "h.spice", whole, "n", "nildar_3v3")


def test_a_fixed_code_serves_tlp_hbm_and_ramp_only(tmp_path, monkeypatch, capsys):
    with pytest.raises(RunError, match="fixed code"):
        trimrun.run("spike", tmp_path, "h.spice", "n.spice", {}, "nildar_3v3", code=4)
    for name in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path))
    assert trimrun.main(["tlp", "--macro", "nildar_3v3", "--code", "four"]) == 2
    assert "usage" in capsys.readouterr().err
    (tmp_path / "cells.spice").write_text(".subckt nildar_clamp VDD VSS GATE\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert trimrun.main(["tlp", "--code", "8"]) == 2
    assert "code 8 is not 0..7" in capsys.readouterr().err


def test_reverse_reads_the_split_beside_the_deck(tmp_path, monkeypatch):
    from tests.test_reverse import columns, write_raw
    monkeypatch.setattr(trimrun, "simulate", lambda *args, **kwargs: {"reverse_rail_peak_v": 1.2})
    (tmp_path / "reverse").mkdir()
    write_raw(tmp_path / "reverse" / "reverse_plateau.raw", columns())
    out = trimrun.plain("reverse", tmp_path, "header", "netlist", {}, "nildar_3v3")
    assert out["reverse_rail_peak_v"] == 1.2
    assert out["i_diode_a"] == pytest.approx(0.4, rel=1e-9)
    assert out["diode_pct"] == pytest.approx(100 * 0.4 / 1.6301, rel=1e-9)


def test_reverse_without_its_plateau_rows_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trimrun, "simulate", lambda *args, **kwargs: {"reverse_rail_peak_v": 1.2})
    with pytest.raises(RunError, match="reverse: .*cannot read"):
        trimrun.plain("reverse", tmp_path, "header", "netlist", {}, "nildar")
