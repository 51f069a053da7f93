"""The blackboxes as Icarus reads them, against the LEF pins: known answers, each kind of difference, and the
two drawn macros (make layout writes their LEF; without it this fails)."""
from pathlib import Path

import pytest

from nildar import lef, verilog

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def block_pins():
    return lef.read_macro((CASES / "lef" / "block.lef").read_text(), "block")[1]


def test_icarus_gives_names_directions_and_widths_in_order():
    module, ports = verilog.icarus_ports(CASES / "verilog" / "block.v")
    assert module == "block"
    assert ports == [("VDD", "INOUT", 1), ("VSS", "INOUT", 1), ("TRIM0", "INPUT", 1)]
    assert verilog.mismatches(module, ports, "block", block_pins()) == []


@pytest.mark.parametrize("case, message", [
    ("swapped.v", "ports VSS VDD TRIM0 differ from the LEF's pins VDD VSS TRIM0"),
    ("missing.v", "ports VDD VSS differ"),
    ("output.v", "port VDD is output, the LEF's pin INOUT"),
    ("bus.v", "port TRIM0 is 3 bits wide"),
])
def test_each_difference_from_the_lef_is_named(case, message):
    module, ports = verilog.icarus_ports(CASES / "verilog" / case)
    found = verilog.mismatches(module, ports, "block", block_pins())
    assert any(message in line for line in found), found


def test_a_module_of_another_name_differs():
    module, ports = verilog.icarus_ports(CASES / "verilog" / "block.v")
    assert verilog.mismatches(module, ports, "nokit", block_pins()) == ["module block is not the macro nokit"]


@pytest.mark.parametrize("case, message", [("garbled.v", "Icarus refuses it"), ("two.v", "2 modules"),
                                           ("absent.v", "no such file")])
def test_unreadable_views_fail(case, message):
    with pytest.raises(verilog.ViewError, match=message):
        verilog.icarus_ports(CASES / "verilog" / case)


@pytest.mark.parametrize("macro", ["nildar", "nildar_3v3"])
def test_each_drawn_macro_blackbox_matches_its_lef(macro):
    module, ports = verilog.icarus_ports(ROOT / "verilog" / f"{macro}.v")
    _, pins = lef.read_macro((ROOT / "build" / "layout" / f"{macro}.lef").read_text(), macro)
    assert verilog.mismatches(module, ports, macro, pins) == []
