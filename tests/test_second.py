import numpy as np
import pytest

from nildar import measure, second

SECOND_S = 20e-6 + second.START_S


def write_trace(path, t, rail):
    with open(path, "w") as handle:
        for x, y in zip(t, rail):
            handle.write(f"{x:.10e} {y:.10e} {x:.10e} 0 {x:.10e} 0\n")
    return path


def two_discharges(first, residue, second_peak, end=24.01e-6):
    """A rail with a first peak at 10 ns decaying to the residue by 2 us, and a second peak 10 ns after SECOND_S."""
    t = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    rail = np.where(t < 2e-6, residue + (first - residue) * np.exp(-np.clip(t - 10e-9, 0, None) / 0.3e-6), residue)
    rail = np.where(t < 10e-9, first * t / 10e-9, rail)
    after = t >= SECOND_S
    rail = np.where(after, residue + (second_peak - residue) * np.exp(-(t - SECOND_S - 10e-9).clip(0) / 0.3e-6), rail)
    rail = np.where(after & (t < SECOND_S + 10e-9), residue + (second_peak - residue) * (t - SECOND_S) / 10e-9, rail)
    return t, rail


def test_known_answer(tmp_path):
    t, rail = two_discharges(2.6, 2.0, 4.4)
    f = second.trace_figures(write_trace(tmp_path / "hbm_trace.txt", t, rail), SECOND_S)
    assert f["first_peak_v"] == pytest.approx(2.6, abs=0.01)
    assert f["residue_v"] == pytest.approx(2.0, abs=0.01)
    assert f["at_second_v"] == pytest.approx(2.0, abs=0.01)
    assert f["second_peak_v"] == pytest.approx(4.4, abs=0.01)
    assert f["second_rise_v"] == pytest.approx(2.4, abs=0.02)


@pytest.mark.parametrize("first, second_peak", [(2.6, 4.4), (4.4, 2.6)])
def test_each_peak_is_its_own_in_both_orders(first, second_peak):
    t, rail = two_discharges(first, 1.5, second_peak)
    f = second.figures(t, rail, SECOND_S)
    assert f["first_peak_v"] == pytest.approx(first, abs=0.01)
    assert f["second_peak_v"] == pytest.approx(second_peak, abs=0.01)


def test_a_truncated_trace_fails():
    t, rail = two_discharges(2.6, 2.0, 4.4, end=21e-6)
    with pytest.raises(measure.MeasureError, match="truncated"):
        second.figures(t, rail, SECOND_S)


def test_a_second_before_the_residue_fails():
    t, rail = two_discharges(2.6, 2.0, 4.4)
    with pytest.raises(measure.MeasureError, match="before the residue"):
        second.figures(t, rail, 3e-6)


def test_a_garbled_trace_fails(tmp_path):
    path = tmp_path / "hbm_trace.txt"
    path.write_text("0 1 0 0 0 0\n1e-9 x 1e-9 0 1e-9 0\n2e-9 1 2e-9 0 2e-9 0\n")
    with pytest.raises(measure.MeasureError):
        second.trace_figures(path, SECOND_S)


def test_a_missing_trace_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        second.trace_figures(tmp_path / "none.txt", SECOND_S)
