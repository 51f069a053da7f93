"""Known answers for nildar.measure: the recovery time and the phase margin."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nildar.measure import MeasureError, margin_figures, phase_margin, read_wrdata, recovery

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def spike_trace(i_pre=5e-9, peak=0.8, tau=0.4e-6, start=2e-6, stop=9e-6, sign=1.0):
    """A current that jumps to `peak` at `start` and decays back to i_pre with tau."""
    t = np.concatenate((np.linspace(0, start, 201), np.linspace(start + 1e-9, stop, 7001)))
    i = np.where(t < start, i_pre, i_pre + sign * peak * np.exp(-(t - start) / tau))
    return t, i


def expected_recovery(peak=0.8, tau=0.4e-6, band=1e-6):
    return tau * math.log(peak / band)


def test_recovery_known_exponential():
    t, i = spike_trace()
    t_rec, i_pre, i_peak = recovery(t, i, 2e-6, (1.5e-6, 1.95e-6))
    assert t_rec == pytest.approx(expected_recovery(), rel=2e-3)  # 5.44 us less the start
    assert i_pre == pytest.approx(5e-9, rel=1e-6)
    assert i_peak == pytest.approx(0.8, rel=1e-6)


def test_recovery_tracks_tau_not_a_factor_of_two():
    t, i = spike_trace(tau=0.2e-6)
    t_rec, _, _ = recovery(t, i, 2e-6)
    assert t_rec == pytest.approx(expected_recovery(tau=0.2e-6), rel=2e-3)
    assert abs(t_rec - expected_recovery(tau=0.4e-6)) > 1e-6


def test_recovery_counts_an_undershoot_as_well():
    """A current that rings below its pre-spike value is out of the band too (a swapped sign)."""
    t, i = spike_trace()
    late = (t > 7.6e-6) & (t < 8e-6)
    i[late] = 5e-9 - 3e-6
    t_rec, _, _ = recovery(t, i, 2e-6)
    assert t_rec == pytest.approx(6e-6, abs=2e-9)


def test_recovery_band_is_around_the_pre_spike_current():
    """A leaky clamp (0.3 uA before the spike) is back when within 1 uA of 0.3 uA, not of zero."""
    t, i = spike_trace(i_pre=0.3e-6)
    t_rec, i_pre, _ = recovery(t, i, 2e-6)
    assert i_pre == pytest.approx(0.3e-6)
    assert t_rec == pytest.approx(expected_recovery(), rel=2e-3)


def test_recovery_refuses_a_clamp_that_never_fired():
    t, i = spike_trace(peak=0.3)
    with pytest.raises(MeasureError, match="never fired"):
        recovery(t, i, 2e-6, arm=0.5)


def test_recovery_refuses_a_current_not_back_at_the_end():
    t, i = spike_trace(tau=2e-6)
    with pytest.raises(MeasureError, match="still"):
        recovery(t, i, 2e-6)


def test_recovery_bounds_a_current_never_back_on_a_long_trace():
    """A clamp that never lets go gives the lower bound t_end - start (a decided miss), only where the
    trace runs on for bound_after past the start; a shorter trace still has no figure."""
    t, i = spike_trace(tau=2e-6)
    t_rec, _, _ = recovery(t, i, 2e-6, bound_after=6e-6)
    assert t_rec == pytest.approx(7e-6, rel=1e-9)
    with pytest.raises(MeasureError, match="still"):
        recovery(t, i, 2e-6, bound_after=8e-6)
    t, i = spike_trace()
    assert recovery(t, i, 2e-6, bound_after=6e-6)[0] == pytest.approx(expected_recovery(), rel=2e-3)


def test_recovery_refuses_a_truncated_trace():
    t, i = spike_trace(stop=7.6e-6)  # back at 7.44 us, only 0.16 us held
    with pytest.raises(MeasureError, match="stays"):
        recovery(t, i, 2e-6)
    t, i = spike_trace()
    keep = t < 1.9e-6
    with pytest.raises(MeasureError):
        recovery(t[keep], i[keep], 2e-6)


def loop_trace(a0, poles_hz, hp_hz=None, f=None):
    """T(f) = a0 / prod(1 + jf/p), times jf/hp / (1 + jf/hp) when hp_hz is given."""
    f = np.logspace(3, 11, 1601) if f is None else f
    s = 1j * f
    tret = a0 / np.prod([1 + s / p for p in poles_hz], axis=0)
    if hp_hz:
        tret = tret * (s / hp_hz) / (1 + s / hp_hz)
    return f, tret.real, tret.imag


def test_margin_two_poles_known_answer():
    """a0 = 100, poles 1 MHz and 10 MHz: |T| = 1 at about 30.7 MHz, PM = 180 - atan(fc/1M) - atan(fc/10M)."""
    f, tre, tim = loop_trace(100.0, [1e6, 10e6])
    with pytest.raises(MeasureError, match="both ends"):
        phase_margin(f, tre, tim)  # |T| = 100 at the lowest frequency: the sweep misses a crossing
    f, tre, tim = loop_trace(100.0, [1e6, 10e6], hp_hz=1e3, f=np.logspace(0, 11, 2201))
    margin, crossings = phase_margin(f, tre, tim)
    fc = crossings[-1]
    want = 180 - math.degrees(math.atan(fc / 1e6) + math.atan(fc / 10e6)) + math.degrees(math.atan(1e3 / fc))
    assert fc == pytest.approx(30.7e6, rel=0.02)
    assert margin == pytest.approx(want, abs=0.2)
    assert 18 < margin < 22


def test_margin_picks_the_worse_crossing_in_both_orders():
    """The smaller margin wins whether it sits at the low or at the high crossing."""
    f = np.logspace(0, 11, 2201)
    # high crossing worse: two close poles far above the high-pass
    f1, re1, im1 = loop_trace(30.0, [1e6, 3e6], hp_hz=1e3, f=f)
    m1, c1 = phase_margin(f1, re1, im1)
    assert len(c1) == 2 and m1 < 60
    # low crossing worse: a second high-pass pole near the low crossing (phase +180 there)
    s = 1j * f
    t2 = 30.0 * (s / 1e3) ** 2 / (1 + s / 1e3) ** 2 / (1 + s / 1e9)
    m2, c2 = phase_margin(f, t2.real, t2.imag)
    low_phase = math.degrees(2 * math.atan(1e3 / c2[0]))
    assert m2 == pytest.approx(180 - low_phase, abs=0.5)
    assert m2 < 180 - 89  # the low crossing's margin, not the high one's (about 90 deg)


def test_margin_refuses_a_loop_without_gain():
    f, tre, tim = loop_trace(0.5, [1e6])
    with pytest.raises(MeasureError, match="both ends|never"):
        phase_margin(f, tre, tim)
    f, tre, tim = loop_trace(0.5, [1e6], hp_hz=1e3, f=np.logspace(0, 11, 801))
    with pytest.raises(MeasureError, match="never reaches 1"):
        phase_margin(f, tre, tim)


def test_read_wrdata_case_files():
    t, (i,) = read_wrdata(CASES / "spike_trace_short.txt", 1)
    assert len(t) == 6 and i[2] == pytest.approx(0.75)
    with pytest.raises(MeasureError, match="not a number"):
        read_wrdata(CASES / "spike_trace_garbled.txt", 1)
    with pytest.raises(MeasureError, match="x, y pairs"):
        read_wrdata(CASES / "loop_ac_one_column.txt", 2)
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(CASES / "no_such_trace.txt", 1)


def test_command_line_fails_on_a_bad_trace():
    done = subprocess.run([sys.executable, "-m", "nildar.measure", "recovery", str(CASES / "spike_trace_garbled.txt"),
                           "--start", "2e-6"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "Error" in done.stderr and "recovery_us" not in done.stdout


def test_command_line_prints_the_figure(tmp_path):
    t, i = spike_trace()
    path = tmp_path / "trace.txt"
    np.savetxt(path, np.column_stack((t, i)))
    done = subprocess.run([sys.executable, "-m", "nildar.measure", "recovery", str(path), "--start", "2e-6",
                           "--pre", "1.5e-6", "1.95e-6"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    figure = float(done.stdout.split("recovery_us =")[1].split()[0])
    assert figure == pytest.approx(expected_recovery() * 1e6, rel=2e-3)


def test_margin_figures_read_a_trace(tmp_path):
    """The loop bench's three figures from a wrdata file (f, Re T, f, Im T), as trimrun and the CLI print them."""
    f, tre, tim = loop_trace(100.0, [1e6, 10e6], hp_hz=1e3, f=np.logspace(0, 11, 2201))
    trace = tmp_path / "loop_ac.txt"
    trace.write_text("".join(f"{a:.9e} {b:.9e} {a:.9e} {c:.9e}\n" for a, b, c in zip(f, tre, tim)))
    out = margin_figures(trace)
    assert out["phase_margin_deg"] == pytest.approx(phase_margin(f, tre, tim)[0], abs=1e-3)
    assert 18 < out["phase_margin_deg"] < 22 and out["n_cross"] == 2
    assert out["f_cross_hi_mhz"] == pytest.approx(30.7, rel=0.02)
    trace.write_text("".join(f"{a:.9e} {b:.9e}\n" for a, b in zip(f, tre)))
    with pytest.raises(MeasureError):
        margin_figures(trace)   # one column pair: no Im T
    with pytest.raises(MeasureError):
        margin_figures(tmp_path / "absent.txt")
