"""Known answers for nildar.plots: what it reads from the runs, and that a bad input stops it."""
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nildar import plots
from nildar.plots import PlotError

CASES = Path(__file__).parent / "cases" / "plots"
ROOT = Path(__file__).parent.parent


def copy(tmp_path, name):
    return Path(shutil.copytree(CASES / name, tmp_path / name))


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_hbm_trace_peaks_and_extent():
    """Rail 3.25 V at 1.5 us and GATE 1.1 V at 0.5 us (columns not swapped), to 4.01 us."""
    run = plots.hbm_run(CASES / "hbm_run")
    rail, gate, i_gnd = run.ys
    assert run.t[-1] == pytest.approx(4.01e-6, rel=1e-9)
    assert plots.peak(run.t, rail, 4e-6) == pytest.approx((3.25, 1.5e-6))
    assert plots.peak(run.t, gate, 4e-6) == pytest.approx((1.1, 0.5e-6))
    assert plots.peak(run.t, i_gnd) == pytest.approx((1.2, 0.5e-6))
    assert (run.corner, run.code) == ("ss_cold_rlow t_obs_us=4", 2)
    assert run.netlists == "driver and clamp extracted, detector schematic"


def test_hbm_trace_shorter_than_the_window_fails():
    with pytest.raises(PlotError, match="before the 5 us window"):
        plots.hbm_run(CASES / "hbm_run", t_obs_us=5)


def test_peak_keeps_to_the_window():
    run = plots.ramp_run(CASES / "ramp_run")
    _, i_macro = run.ys
    assert plots.peak(run.t, i_macro * 1e6) == pytest.approx((21.0, 2.6e-6))
    assert plots.peak(run.t, i_macro * 1e6, 2.5e-6) == pytest.approx((4.0, 2.0e-6))


def test_plots_are_small_pngs_with_a_caption(tmp_path):
    for path in (plots.plot_hbm(CASES / "hbm_run", "test run", tmp_path),
                 plots.plot_ramp(CASES / "ramp_run", "test run", tmp_path),
                 plots.plot_tau_code(CASES / "spec", "test run", tmp_path)):
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 80_000
    caption = plots.caption("run 1", Path("a/b"), "corner tt", "driver and clamp extracted, detector schematic")
    assert caption == "run 1; read a/b; corner tt; transistors: driver and clamp extracted, detector schematic"


def test_the_variant_plots_carry_its_name(tmp_path):
    paths = (plots.plot_hbm(CASES / "hbm_run", "test run", tmp_path, macro="nildar_3v3"),
             plots.plot_ramp(CASES / "ramp_run", "test run", tmp_path, macro="nildar_3v3"))
    assert [path.name for path in paths] == ["hbm_3v3.png", "ramp_3v3.png"]
    assert not (tmp_path / "hbm.png").exists()


def test_codes_go_to_their_corners():
    data = plots.tau_code(CASES / "spec")
    assert data.corners == ["tt", "ss_cold"]
    assert data.codes == {"tt": [4, 3], "ss_cold": [7]}
    assert data.tau4_ns == {"tt": 298.3, "ss_cold": 364.5}
    assert data.pretrim_pct == {"tt": 1.0, "ss_cold": 23.2}
    assert data.trim_pct == {"tt": [1.2], "ss_cold": []}
    assert data.netlists == "driver and clamp extracted, detector schematic"


def test_trim_runs_on_different_netlists_fail(tmp_path):
    spec = copy(tmp_path, "spec")
    cells = spec / "trim" / "ss_cold" / "cells.spice"
    cells.write_text(cells.read_text().replace(", extracted by Magic", ""))
    with pytest.raises(PlotError, match="different netlists"):
        plots.tau_code(spec)


def test_codes_go_to_their_corners_in_the_other_order(tmp_path):
    """The corners listed ss_cold first and the two codes swapped: each code still lands on its corner."""
    spec = copy(tmp_path, "spec")
    lines = (spec / "values.csv").read_text().splitlines()
    (spec / "values.csv").write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    for corner, code in (("tt", 7), ("ss_cold", 4)):
        (spec / "trim" / corner / "command.log").write_text(f"code = {code}\n")
        (spec / "trim" / corner / "trim" / "run.log").write_text(
            f"Circuit: * tester: pass 2, the corner's temperature, code {code}\n")
    data = plots.tau_code(spec)
    assert data.corners == ["ss_cold", "tt"]
    assert data.codes == {"ss_cold": [4], "tt": [7, 3]}
    assert data.tau4_ns == {"tt": 298.3, "ss_cold": 364.5}


def test_missing_trace_fails(tmp_path):
    run = copy(tmp_path, "hbm_run")
    (run / "trim" / "hbm_trace.txt").unlink()
    with pytest.raises(PlotError, match="cannot read the trace"):
        plots.hbm_run(run)


def test_garbled_trace_fails(tmp_path):
    run = copy(tmp_path, "hbm_run")
    shutil.copy(CASES / "hbm_trace_garbled.txt", run / "trim" / "hbm_trace.txt")
    with pytest.raises(PlotError, match="every row must hold 6 numbers"):
        plots.hbm_run(run)


@pytest.mark.parametrize("log, match", [("code = 4\ncode = 5\n", "2 'code = N' lines"),
                                        ("code = four\n", "one code 0..7"),
                                        ("rail_max_v = 3\n", "0 'code = N' lines")])
def test_garbled_code_fails(tmp_path, log, match):
    spec = copy(tmp_path, "spec")
    (spec / "trim" / "ss_cold" / "command.log").write_text(log)
    with pytest.raises(PlotError, match=match):
        plots.tau_code(spec)


def test_code_that_the_deck_did_not_run_fails(tmp_path):
    run = copy(tmp_path, "hbm_run")
    (run / "command.log").write_text("code = 3\n")
    with pytest.raises(PlotError, match="ran at code 2, command.log says 3"):
        plots.hbm_run(run)


@pytest.mark.parametrize("name", ["values.csv", "trim/tt/command.log", "trim/tt_sample_1/cells.spice"])
def test_missing_spec_file_fails(tmp_path, name):
    spec = copy(tmp_path, "spec")
    (spec / name).unlink()
    with pytest.raises(PlotError, match="cannot read"):
        plots.tau_code(spec)


def test_garbled_values_fail(tmp_path):
    spec = copy(tmp_path, "spec")
    text = (spec / "values.csv").read_text()
    (spec / "values.csv").write_text(text.replace("364.5", "n/a"))
    with pytest.raises(PlotError, match="is not a number"):
        plots.tau_code(spec)
    (spec / "values.csv").write_text(text.replace("rc_tau_code4,ss_cold,364.5,ns,schematic\n", ""))
    with pytest.raises(PlotError, match="no rc_tau_code4 at ss_cold"):
        plots.tau_code(spec)


def test_command_line_fails_loudly(tmp_path):
    done = subprocess.run([sys.executable, "-m", "nildar.plots", "hbm", str(tmp_path / "nowhere"),
                           "--run", "test", "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "Error: plots hbm" in done.stderr
    assert not list(tmp_path.glob("*.png"))


def test_tlp_points_keep_the_fixtures_decoupling_in_order():
    # rows in the file: ss_cold_rlow before tt; 10 nF and 20 pF variants are left out
    got = plots.tlp_rails(CASES / "tlp_spec")
    assert got == [("ss_cold_rlow", 1.33, 2.7), ("tt", 1.33, 2.45), ("tt", 2.0, 2.75)]


def test_tlp_points_refuse_a_garbled_value():
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.tlp_rails(CASES / "tlp_spec_garbled")


def test_model_plots_need_the_model_run(tmp_path):
    with pytest.raises(plots.PlotError, match="model.json: cannot read"):
        plots.plot_tlp_iv(CASES / "tlp_spec", "a test run", tmp_path)
    with pytest.raises(plots.PlotError, match="model.json: cannot read"):
        plots.plot_leakage(CASES / "tlp_spec", "a test run", tmp_path)


def test_the_model_curve_has_a_gap_outside_its_runs():
    from nildar import model

    class Outside:
        def rail_tlp(self, code, line_v):
            if line_v < 30:
                raise model.ModelError("drain outside the follower's runs")
            return (line_v / 10, None)

    assert np.isnan(plots.model_rail(Outside(), 4, 20.0))
    assert plots.model_rail(Outside(), 4, 40.0) == pytest.approx(4.0)


def test_a_project_extraction_counts_as_extracted(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench hbm\n* nildar_3v3_rc_detector, extracted by Magic\n.subckt a\n.ends\n"
        "* nildar_3v3_clamp, extracted by the project\n* nildar_3v3_clamp\n.subckt b\n.ends\n"
        "* nildar_3v3_rdiode, extracted by the project\n* nildar_3v3_rdiode\n.subckt c\n.ends\n* nildar_3v3_driver\n")
    assert plots.netlists_of(tmp_path) == "detector, clamp and reverse diode extracted, driver schematic"
