"""Known answers for nildar.lef, inputs that must fail, and the drawn macro's power pins over the clamp."""
from pathlib import Path

import klayout.db as db
import pytest

from nildar.lef import LefError, outside, read_macro

CASES = Path(__file__).parent / "cases" / "lef"
ROOT = Path(__file__).parent.parent


def block():
    return read_macro((CASES / "block.lef").read_text(), "block")


def test_size_and_pins_of_the_named_macro():
    size, pins = block()
    assert size == (200.0, 40.0)
    assert [pin.name for pin in pins] == ["VDD", "VSS", "TRIM0"]
    vdd, vss, trim0 = pins
    assert (vdd.direction, vdd.use) == ("INOUT", "POWER")
    assert vdd.span() == (100.0, 34.0, 180.0, 40.0)
    assert vss.layers() == ["met3", "met4"]
    assert vss.span() == (20.0, 0.0, 180.0, 6.0)
    assert trim0.span() == (0.0, 20.0, 0.5, 20.6)


def test_outside_names_each_pin_past_either_end():
    _, pins = block()
    assert outside(pins, ["VDD", "VSS"], 100.0, 180.0) == ["VSS"]
    assert outside(pins, ["VDD", "VSS"], 20.0, 180.0) == []
    assert outside(pins, ["VDD", "VSS"], 20.0, 170.0) == ["VDD", "VSS"]
    with pytest.raises(LefError, match="no pin GATE"):
        outside(pins, ["VDD", "GATE"], 0.0, 200.0)


@pytest.mark.parametrize("case, message", [
    ("garbled_rect.lef", "garbled RECT"),
    ("no_size.lef", "no SIZE"),
    ("not_a_number.lef", "not a number"),
    ("truncated.lef", "no END"),
])
def test_garbled_input_fails(case, message):
    with pytest.raises(LefError, match=message):
        read_macro((CASES / case).read_text(), "block")


def test_missing_macro_fails():
    with pytest.raises(LefError, match="no MACRO nokit"):
        read_macro((CASES / "block.lef").read_text(), "nokit")


@pytest.mark.parametrize("macro", ["nildar", "nildar_3v3"])
def test_drawn_power_pins_lie_over_the_clamp_and_the_diode(macro):
    """Each macro's VDD and VSS pins lie within the span of its clamp and its reverse diode, which sits at
    the clamp's far end, so that no integrator feeds either from the detector's end (make layout writes the
    LEF and GDS; without them this fails)."""
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "layout" / f"{macro}.gds"))
    top = layout.cell(macro)
    boxes = {}
    for inst in top.each_inst():
        boxes.setdefault(inst.cell.name, []).append(inst.dbbox())
    assert len(boxes.get(f"{macro}_clamp", [])) == 1
    assert len(boxes.get(f"{macro}_rdiode", [])) == 1
    clamp, diode = boxes[f"{macro}_clamp"][0], boxes[f"{macro}_rdiode"][0]
    assert 0.0 <= diode.left - clamp.right <= 2.5
    _, pins = read_macro((ROOT / "build" / "layout" / f"{macro}.lef").read_text(), macro)
    assert outside(pins, ["VDD", "VSS"], clamp.left, diode.right) == []
    assert outside(pins, ["VDD", "VSS"], clamp.left, clamp.right) == ["VDD", "VSS"]
    assert [pin.name for pin in pins] == ["VDD", "VSS", "TRIM2", "TRIM1", "TRIM0"]
