"""Known answers for nildar.trim: synthetic tester records with known decays, codes, and refusals.

A record follows the tester: 1.62 V, a 297 mV linear edge of 30 ns at 2 us, the last 3 mV settling
with 150 ns; i = C dV/dt + G V + b + the decays from the edge's end. Quiet records (0.1 nA and 1 uV
rms, a hundredth of the tester's) check the fit's answers; tester records carry the bench's noise
and resolution."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nildar import trim
from nildar.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
TESTER = dict(sigma_i=10e-9, sigma_v=100e-6, lsb_i=1e-9, lsb_v=50e-6)


def record(decays=((3.0e-6, 300e-9),), cdec=100e-12, g=1 / 16.2e3, b=5e-9, step=0.300, t_end=8e-6,
           t_start=0.0, seed=1, sigma_i=0.1e-9, sigma_v=1e-6, lsb_i=0.0, lsb_v=0.0, tail_share=0.01):
    """t, i_pin, v_pin at 5 ns; decays are (amplitude at the edge's end, tau) pairs."""
    rng = np.random.default_rng(seed)
    t = np.arange(round(t_start / 5e-9), round(t_end / 5e-9) + 1) * 5e-9
    t_on, t_off, tail, tau_tail = 2.0e-6, 2.03e-6, tail_share * step, 150e-9
    s = np.clip(t - t_off, 0.0, None)
    ramp = np.clip((t - t_on) / (t_off - t_on), 0.0, 1.0)
    v = 1.62 + (step - tail) * ramp + (t > t_off) * tail * (1 - np.exp(-s / tau_tail))
    dv = np.where((t > t_on) & (t < t_off), (step - tail) / (t_off - t_on), 0.0) + (t > t_off) * tail / tau_tail * np.exp(-s / tau_tail)
    i = cdec * dv + g * v + b + (t >= t_off) * sum(a * np.exp(-s / tau) for a, tau in decays)
    i, v = i + rng.normal(0, sigma_i, t.size), v + rng.normal(0, sigma_v, t.size)
    if lsb_i:
        i, v = lsb_i * np.round(i / lsb_i), lsb_v * np.round(v / lsb_v)
    return t, i, v


def write(path, t, i, v):
    np.savetxt(path, np.column_stack([t, i, t, v]), fmt="%.10e")
    return path


def fitted_tau_ns(t, i, v, decays=2):
    fit = trim.fit_trace(t, i, v, decays)
    return fit.taus[trim.detector(fit)] * 1e9


# ---- the fit's answers ------------------------------------------------------------------------------

def test_single_exponential_recovered_with_c_and_g_present():
    result = trim.trim(*record())
    assert trim.err_pct(result.tau4_ns, 300.0) < 0.5
    assert result.cdec_pf == pytest.approx(100.0, rel=0.05)
    assert result.g_us == pytest.approx(1e6 / 16.2e3, rel=0.005)
    assert result.tau4_sigma_pct < 0.5
    assert result.code == 4


def test_without_a_settling_tail_c_is_not_seen_and_tau_still_recovered():
    result = trim.trim(*record(tail_share=0.0))
    assert np.isnan(result.cdec_pf)
    assert trim.err_pct(result.tau4_ns, 300.0) < 0.5


def test_factor_of_two_in_tau_shows():
    short, long = (fitted_tau_ns(*record(decays=((3.0e-6, tau),))) for tau in (200e-9, 400e-9))
    assert trim.err_pct(short, 200.0) < 0.5 and trim.err_pct(long, 400.0) < 0.5
    assert long / short == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("other, what", [
    ((0.8e-6, 1200e-9), "slower, charge 1.07x the detector's"),
    ((0.05e-6, 1200e-9), "slower, small"),
    ((30e-6, 80e-9), "faster, charge at the fit's start 0.6x the detector's"),
    ((1.0e-6, 80e-9), "faster, small"),
])
def test_detector_taken_not_the_other_decay(other, what):
    result = trim.trim(*record(decays=((3.0e-6, 300e-9), other)))
    assert trim.err_pct(result.tau4_ns, 300.0) < 1.0, what
    assert result.tau2_ns == pytest.approx(other[1] * 1e9, rel=0.1), what


def test_a_one_exponential_fit_is_wrong_where_the_procedure_is_right():
    """A slow decay of a fifth of the detector's charge drags a one-exponential fit far off."""
    t, i, v = record(decays=((3.0e-6, 300e-9), (0.1e-6, 1200e-9)))
    one = trim.fit_trace(t, i, v, decays=1).taus[0] * 1e9
    assert trim.err_pct(one, 300.0) > 5.0
    assert trim.err_pct(trim.trim(t, i, v).tau4_ns, 300.0) < 1.0


def test_two_decays_inside_the_detectors_range_are_ambiguous():
    with pytest.raises(trim.TrimError, match="two decays inside"):
        trim.trim(*record(decays=((3.0e-6, 250e-9), (1.5e-6, 500e-9))))


@pytest.mark.xfail(strict=False, reason="listed miss: a clamp leakage that follows the decaying gate, "
                   "I0 exp(V_GATE / n V_T) (ff, 105 C), adds decays at tau_g / 2 and tau_g / 3 inside the detector's "
                   "range; tau4 reads about 5 % high and no rule refuses it. The tester runs at 27 C.")
def test_hot_clamp_leakage_following_the_gate():
    t, i, v = record(decays=((2.7e-6, 245e-9),))
    s = np.clip(t - 2.03e-6, 0.0, None)
    i = i + (t >= 2.03e-6) * 0.33e-6 * (np.exp(0.05 * np.exp(-s / 790e-9) / 0.0424) - 1)
    assert trim.err_pct(trim.trim(t, i, v).tau4_ns, 245.0) < 2.0


# ---- codes ------------------------------------------------------------------------------------------

def test_code_tau_law():
    assert trim.tau_of_code(300.0, 4) == pytest.approx(300.0)
    assert trim.tau_of_code(300.0, 0) == pytest.approx(300.0 * 17 / 13)
    assert trim.tau_of_code(300.0, 7) == pytest.approx(300.0 * 10 / 13)


@pytest.mark.parametrize("tau4, code, side", [
    (352.0, 6, +1),   # tau(6) = 297.8 ns, tau(5) = 324.9 ns: the nearer is above the target (297.4 ns)
    (345.0, 6, -1),   # tau(6) = 291.9 ns, tau(5) = 318.5 ns: the nearer is below
    (300.0, 4, +1),   # tau(4) = 300.0 ns, tau(5) = 276.9 ns
    (290.0, 4, -1),   # tau(4) = 290.0 ns, tau(3) = 312.3 ns
])
def test_nearest_code_in_both_orders(tau4, code, side):
    assert trim.pick_code(tau4) == code
    assert np.sign(trim.tau_of_code(tau4, code) - trim.TARGET_NS) == side


def test_codes_at_the_ends_and_a_tie():
    assert trim.pick_code(trim.TARGET_NS * 13 / 17) == 0
    assert trim.pick_code(trim.TARGET_NS * 13 / 10) == 7
    # tau(4) and tau(5) equally far from the target: the lower code, the longer tau
    assert trim.pick_code(trim.TARGET_NS * 13 / 12.5) == 4


@pytest.mark.parametrize("tau4, code", [(200.0, 0), (219.0, 0), (410.0, 7), (450.0, 7)])
def test_a_tau_beyond_the_range_gets_the_end_code_and_its_miss(tau4, code):
    """Beyond the range the end code is picked, and miss_pct says how far it still is (over half a step)."""
    assert trim.pick_code(tau4) == code
    miss = trim.miss_pct(tau4, code)
    assert miss == pytest.approx(abs(tau4 * (17 - code) / 13 - trim.TARGET_NS) / trim.TARGET_NS * 100)
    assert miss > 100 / 26 * tau4 / trim.TARGET_NS - 1e-9


def test_miss_inside_the_range_is_under_half_a_step():
    for tau4 in np.linspace(221.0, 406.9, 50):
        code = trim.pick_code(tau4)
        assert trim.miss_pct(tau4, code) <= 100 / 26 * tau4 / trim.TARGET_NS + 1e-9


def test_pick_code_refuses_a_tau_that_is_not_a_number():
    for bad in (float("nan"), -300.0, 0.0):
        with pytest.raises(trim.TrimError):
            trim.pick_code(bad)


def test_code_through_the_whole_procedure():
    assert trim.trim(*record(decays=((3.0e-6, 345e-9), (0.1e-6, 1000e-9)))).code == 6


# ---- refusals ---------------------------------------------------------------------------------------

def test_truncated_trace_refused(tmp_path):
    path = write(tmp_path / "short.txt", *record(t_end=3.5e-6))
    with pytest.raises(trim.TrimError, match=r"ends 1\.4\d us after the edge; 4 us are needed"):
        trim.trim_file(path)


def test_trace_that_starts_after_the_edge_refused():
    with pytest.raises(trim.TrimError, match="starts after the edge"):
        trim.trim(*record(t_start=2.1e-6))
    with pytest.raises(trim.TrimError, match="starts 100 ns before the edge"):
        trim.trim(*record(t_start=1.915e-6))


@pytest.mark.parametrize("case", ["trim_garbled_columns.txt", "trim_nan.txt", "trim_time_falls.txt"])
def test_garbled_trace_refused(case):
    with pytest.raises(MeasureError):
        trim.trim_file(CASES / case)


def test_repeated_times_and_a_wrong_step_refused():
    t, i, v = record()
    t[500] = t[499]
    with pytest.raises(trim.TrimError, match="time does not rise"):
        trim.trim(t, i, v)
    with pytest.raises(trim.TrimError, match="moves by 150.0 mV"):
        trim.trim(*record(step=0.150))


def test_missing_file_refused(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        trim.trim_file(tmp_path / "absent.txt")


def test_too_noisy_trace_refused():
    with pytest.raises(trim.TrimError, match="too noisy"):
        trim.trim(*record(sigma_i=1e-6, sigma_v=100e-6))


# ---- the tester's settling tail and decoupling ----------------------------------------------------

GATE = ((3.0e-6, 300e-9), (0.15e-6, 850e-9))    # detector and clamp gate, as on the bench at tt


def test_one_tester_record_is_too_uncertain_for_the_budget():
    """10 nA and 100 uV rms per 5 ns sample leave tau4 uncertain by about 4 % in one record."""
    with pytest.raises(trim.TrimError, match="uncertain by [3-6]\\.[0-9]+ %"):
        trim.trim(*record(decays=GATE, **TESTER))


def test_sixteen_tester_records_on_100pf_trim_within_2pct(tmp_path):
    paths = [write(tmp_path / f"step{k}.txt", *record(decays=GATE, seed=10 + k, **TESTER)) for k in range(16)]
    result = trim.trim_file(paths)
    assert trim.err_pct(result.tau4_ns, 300.0) < 2.0
    assert result.tau4_sigma_pct < 2.0
    assert result.cdec_pf == pytest.approx(100.0, rel=0.1)


def test_10nf_decoupling_dominates_and_is_refused():
    with pytest.raises(trim.TrimError, match="dominated by the subtracted term"):
        trim.trim(*record(decays=GATE, cdec=10e-9, **TESTER))


# ---- errors as magnitudes, and the command line ----------------------------------------------------

def test_err_pct_is_a_magnitude_of_either_sign():
    assert trim.err_pct(270.0) == pytest.approx(10.0)
    assert trim.err_pct(330.0) == pytest.approx(10.0)
    assert max(trim.err_pct(tau) for tau in (240.0, 310.0)) == pytest.approx(20.0)
    with pytest.raises(ValueError, match="must be positive"):
        trim.err_pct(300.0, target=0.0)


def test_command_line_prints_figures_and_refuses_with_exit_2(tmp_path):
    path = write(tmp_path / "tester_trace.txt", *record())
    done = subprocess.run([sys.executable, "-m", "nildar.trim", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert int(figures["code"]) == 4
    assert float(figures["tau4_fit_ns"]) == pytest.approx(300.0, rel=0.005)
    assert {"tau4_sigma_pct", "cdec_fit_pf", "tau2_fit_ns"} <= figures.keys()
    done = subprocess.run([sys.executable, "-m", "nildar.trim", str(tmp_path / "absent.txt")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2 and done.stderr.startswith("Error: trim: ")
