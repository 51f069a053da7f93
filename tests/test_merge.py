"""Known answers for nildar.merge: parallel devices in either orientation become one instance, and
bad netlists fail."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nildar.merge import MergeError, merge

CASES = Path(__file__).parent / "cases" / "merge"


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_reversed_finger_joins_its_group_with_its_areas_swapped():
    text, groups = merge((CASES / "three_fingers.spice").read_text())
    assert groups == 2
    first, wide = instances(text)
    assert first[:6] == ["X0", "VDD", "GATE", "VSS", "VSS", "sky130_fd_pr__nfet_g5v0d10v5"]
    assert "ad=7.25" in first and "as=14.5" in first and "ps=100.58" in first
    assert first[-2:] == ["mult=3", "m=3"]
    assert "w=60" in wide and wide[-2:] == ["mult=1", "m=1"]
    assert "Cw0 GATE VDD 4.7e-13" in text and text.rstrip().endswith(".ends pair")


def test_a_finger_of_another_size_stays_apart_in_either_order():
    lines = (CASES / "three_fingers.spice").read_text().splitlines()
    wide = [line for line in lines if line.startswith("X3")]
    rest = [line for line in lines if not line.startswith("X3")]
    moved = rest[:2] + wide + rest[2:]
    text, groups = merge("\n".join(moved))
    assert groups == 2
    counts = {words[0]: words[-1] for words in instances(text)}
    assert counts == {"X3": "m=1", "X0": "m=3"}


def test_existing_counts_add_up():
    text, groups = merge(".subckt c A B G\nX0 A G B B nfet w=1 l=1 mult=4 m=4\nX1 B G A B nfet w=1 l=1\n.ends c\n")
    assert groups == 1
    assert instances(text)[0][-2:] == ["mult=5", "m=5"]


@pytest.mark.parametrize("count, message", [("m=1.5", "not a whole count"), ("m=0", "not a whole count"),
                                            ("m=two", "not a number"), ("mult=2 m=3", "m and mult differ")])
def test_a_count_that_is_not_one_whole_number_fails(count, message):
    with pytest.raises(MergeError, match=message):
        merge(f".subckt c A B G\nX0 A G B B nfet w=1 l=1 {count}\n.ends c\n")


@pytest.mark.parametrize("case, message", [
    ("garbled_param.spice", "garbled parameter"),
    ("no_ends.spice", "no .ends"),
    ("short_device.spice", "not a device"),
])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(MergeError, match=message):
        merge((CASES / case).read_text())


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "nildar.merge", str(tmp_path / "nokit.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode == 1 and "no file" in run.stderr
    assert not (tmp_path / "out.spice").exists()


def supply_current(tmp_path, name, netlist_text, vgate, vdd):
    """The current drawn from VDD by the cell at a DC point, from ngspice with the kit's tt models."""
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    (tmp_path / f"{name}.spice").write_text(netlist_text)
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join([f"* {name}", f'.lib "{lib}" tt', f'.include "{tmp_path / name}.spice"',
                               "Xc vdd 0 gate pair", f"Vdd vdd 0 {vdd}", f"Vg gate 0 {vgate}",
                               ".control", "set num_threads=1", "op", "let idd = -i(vdd)",
                               'echo "IDD $&idd"', ".endc", ".end", ""]))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    values = [line.split()[1] for line in run.stdout.splitlines() if line.startswith("IDD ")]
    assert run.returncode == 0 and len(values) == 1, run.stdout + run.stderr
    return float(values[0])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
@pytest.mark.parametrize("vgate, vdd", [(3.3, 1.0), (0.0, -0.8)])
def test_merged_cell_draws_the_same_current_in_ngspice(tmp_path, vgate, vdd):
    """Channel on at 1 V, and VSS 0.8 V above VDD where the drain junctions carry it."""
    text = (CASES / "three_fingers.spice").read_text()
    merged, _ = merge(text)
    each = supply_current(tmp_path, "each", text, vgate, vdd)
    one = supply_current(tmp_path, "merged", merged, vgate, vdd)
    assert abs(each) > 1e-4
    assert one == pytest.approx(each, rel=1e-6)


def test_kit_diodes_get_their_series_resistance_and_stay_apart():
    cell = (".subckt d VDD VSS\nX0 VSS VDD sky130_fd_pr__diode_pw2nd_05v5 perim=621.2 area=186\n"
            "X1 VSS VDD sky130_fd_pr__diode_pw2nd_05v5 perim=621.2 area=186\n"
            "X2 VSS VDD sky130_fd_pr__diode_pw2nd_05v5 perim=621.2 area=186 rs_int=500\n.ends d\n")
    text, groups = merge(cell)
    assert groups == 0
    lines = instances(text)
    assert [words[-1] for words in lines] == ["rs_int=981", "rs_int=981", "rs_int=500"]


@pytest.mark.parametrize("line, message", [
    ("X0 VSS VDD sky130_fd_pr__diode_pw2nd_05v5 perim=621.2", "its area"),
    ("X0 VSS VDD sky130_fd_pr__diode_pw2nd_05v5 area=186 m=2", "ignores"),
])
def test_a_kit_diode_without_an_area_or_with_a_count_fails(line, message):
    with pytest.raises(MergeError, match=message):
        merge(f".subckt d VDD VSS\n{line}\n.ends d\n")


def test_diodes_only_leaves_the_fingers_apart():
    cell = (".subckt d VDD VSS G\nX0 VDD G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
            "X1 VDD G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
            "X2 VSS VDD sky130_fd_pr__diode_pw2nd_05v5 perim=63.2 area=18.6\n.ends d\n")
    text, groups = merge(cell, devices=False)
    assert groups == 0
    lines = instances(text)
    assert [words[0] for words in lines] == ["X0", "X1", "X2"]
    assert lines[0][-1] == "l=1" and lines[2][-1] == "rs_int=981"
