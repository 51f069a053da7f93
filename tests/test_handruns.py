"""Known answers for the hand runs' own judging: nildar.crossings and nildar.trimsweep."""
import math
from pathlib import Path

import pytest

from nildar import crossings, trimsweep


def test_judge_met_over_budget_missed_and_no_figure():
    assert crossings.judge("hbm", {"rail_max_v": 3.2})[4] == "met"
    assert crossings.judge("hbm", {"rail_max_v": 3.7})[4] == "met, over budget"
    assert crossings.judge("hbm", {"rail_max_v": 4.1})[4] == "MISSED"
    assert crossings.judge("spike", {"recovery_us": 2.9})[4] == "met, over budget"
    assert crossings.judge("standby", {"idd_ua": 0.2})[4] == "printed"
    for values in ({}, {"rail_max_v": math.nan}):
        assert crossings.judge("hbm", values)[4].startswith("FAIL")


def test_header_names_the_kit_sections_of_a_crossing(tmp_path):
    kit = tmp_path / "combined"
    with pytest.raises(crossings.CrossingError, match="the kit has no"):
        crossings.header_text("x", "ss", -40, 1.62, "low", "high", kit)
    with pytest.raises(crossings.CrossingError, match="must each be"):
        crossings.header_text("x", "ss", -40, 1.62, "lowest", "high", kit)


def test_header_of_res_low_with_cap_high_on_the_kit():
    try:
        kit = crossings.kit_folder()
    except crossings.CrossingError:
        pytest.skip("no kit under PDK_ROOT")
    text = crossings.header_text("x", "ss", -40, 1.62, "low", "high", kit)
    assert "parameters_res_low.spice" in text and "parameters_cap_high.spice" in text
    assert "rescap/res_low__cap_high.spice" in text and "corners/ss.spice" in text
    assert text.rstrip().split("\n")[-2:] == [".temp -40", ".param vdd=1.62"]


def test_largest_holding_decoupling_in_both_orders():
    assert trimsweep.largest_holding({20: True, 100: True, 300: True, 1000: False, 10000: False}) == 300
    assert trimsweep.largest_holding({10000: False, 1000: False, 300: True, 100: True, 20: True}) == 300
    # a pass above a failure does not count: the limit is the top of an unbroken run from the least
    assert trimsweep.largest_holding({20: True, 100: False, 300: True}) == 20
    assert trimsweep.largest_holding({20: False, 100: True}) is None


def test_nominal_supply_and_corners_come_from_each_configuration():
    corners = trimsweep.corners_of(crossings.ROOT / "signoff" / "nildar.toml")
    assert corners["tt"] == ("tt", "nom", "nom", 1.8)                         # from the included limits
    assert corners["ss_cold_rlow"] == ("ss", "low", "low", 1.62)              # the project's own
    assert list(corners)[:3] == ["tt", "ss_cold", "ff_hot"]
    variant = trimsweep.corners_of(crossings.ROOT / "signoff" / "nildar_3v3.toml")
    assert variant["tt"][3] == 3.3 and variant["ff_hot_rhigh"] == ("ff", "high", "high", 3.6)


@pytest.mark.parametrize("case, message", [("no_tt", "no tt corner"), ("no_vdd", "without a name, process or vdd"),
                                           ("garbled", "garbled"), ("absent", "absent")])
def test_a_configuration_without_a_nominal_supply_fails(case, message):
    with pytest.raises(crossings.CrossingError, match=message if case in ("no_tt", "no_vdd") else case):
        trimsweep.corners_of(Path(__file__).parent / "cases" / "trimsweep" / f"{case}.toml")
