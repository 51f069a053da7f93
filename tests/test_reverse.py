"""Known answers for nildar.reverse: the reverse pulse's current split."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nildar.reverse import ReverseError, plateau_mean, read_raw, split

ROOT = Path(__file__).parent.parent
TIME = [77e-9, 78e-9, 80e-9, 83e-9, 87e-9]
CLAMP = [-1.1, -1.12, -1.16, -1.22, -1.3]
FINGERS = ["i(@m.xcl.x0.msky130_fd_pr__nfet_01v8[id])", "i(@m.xcl.x7.msky130_fd_pr__nfet_01v8[id])",
           "i(@m.xcl.x12.msky130_fd_pr__nfet_01v8[id])"]


def write_raw(path, columns, cut_bytes=0):
    """A binary ngspice raw file of one real plot, as the bench's `write` gives it; cut_bytes drops
    the end of its data."""
    names = list(columns)
    kinds = ["time" if n == "time" else "voltage" if n.startswith("v(") else "current" for n in names]
    header = ["Title: nildar reverse", "Date: test case", "Plotname: Transient Analysis (cut out)",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(TIME)}", "Variables:"]
    header += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(zip(names, kinds))]
    data = np.array([columns[n] for n in names], dtype="<f8").T.tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut_bytes])
    return path


def columns(fingers=True):
    """i(vcl) ramps from -1.1 to -1.3 A over uneven rows (time mean -1.2 A, row mean -1.18 A), the
    driver -30 mA, the detector -0.1 mA, the diode -0.4 A, three clamp fingers' [id] 1, 2 and 3 mA
    and one driver device's [id] 0.5 A, which is not the clamp's."""
    out = {"time": TIME, "i(vcl)": CLAMP, "i(vdrv)": [-0.03] * 5, "i(vdet)": [-1e-4] * 5, "i(vrd)": [-0.4] * 5,
           "i(vmacro)": [-1.5301, -1.5501, -1.5901, -1.6501, -1.7301]}
    if fingers:
        out |= {name: [value] * 5 for name, value in zip(FINGERS, (1e-3, 2e-3, 3e-3))}
    return out | {"i(@m.xdrv.x0.msky130_fd_pr__nfet_01v8[id])": [0.5] * 5, "v(gate)": [1.5] * 5}


@pytest.fixture
def known_raw(tmp_path):
    return write_raw(tmp_path / "known.raw", columns())


@pytest.fixture
def known(known_raw):
    return lambda: read_raw(known_raw)


def test_split_known_answer(known):
    currents = split(known())
    assert currents["clamp"] == pytest.approx(1.2, rel=1e-9)
    assert currents["channel"] == pytest.approx(0.006, rel=1e-9)
    assert currents["junction"] == pytest.approx(1.194, rel=1e-9)
    assert currents["driver"] == pytest.approx(0.03, rel=1e-9)
    assert currents["detector"] == pytest.approx(1e-4, rel=1e-9)
    assert currents["diode"] == pytest.approx(0.4, rel=1e-9)
    assert currents["macro"] == pytest.approx(1.6301, rel=1e-9)


def test_plateau_mean_weights_by_time(known):
    vectors = known()
    assert plateau_mean(vectors["time"], vectors["i(vcl)"]) == pytest.approx(-1.2, rel=1e-9)
    assert np.mean(vectors["i(vcl)"]) == pytest.approx(-1.18, rel=1e-9)


def test_split_counts_reverse_current_positive(known):
    """A forward pulse (every port current positive) is refused rather than read with its sign swapped."""
    vectors = known()
    for name in ("i(vcl)", "i(vdrv)", "i(vdet)", "i(vrd)", "i(vmacro)"):
        vectors[name] = -vectors[name]
    with pytest.raises(ReverseError, match="not a reverse one"):
        split(vectors)


def test_split_refuses_sense_sources_that_do_not_add_up(known):
    vectors = known()
    vectors["i(vmacro)"] = 2 * vectors["i(vmacro)"]
    with pytest.raises(ReverseError, match="do not add up"):
        split(vectors)


def test_split_needs_the_clamp_fingers(tmp_path):
    with pytest.raises(ReverseError, match="xcl"):
        split(read_raw(write_raw(tmp_path / "no_clamp.raw", columns(fingers=False))))


def test_split_needs_every_sense_source(known):
    vectors = known()
    del vectors["i(vdet)"]
    with pytest.raises(ReverseError, match="i\\(vdet\\)"):
        split(vectors)


def test_split_needs_the_diode(known):
    vectors = known()
    del vectors["i(vrd)"]
    with pytest.raises(ReverseError, match="i\\(vrd\\)"):
        split(vectors)


def test_split_counts_the_diode_in_the_sum(known):
    """The macro's current without the diode's share does not add up with it."""
    vectors = known()
    vectors["i(vmacro)"] = vectors["i(vmacro)"] + 0.4
    with pytest.raises(ReverseError, match="do not add up"):
        split(vectors)


def test_read_raw_refuses_a_truncated_file(tmp_path):
    with pytest.raises(ReverseError, match="bytes of data"):
        read_raw(write_raw(tmp_path / "truncated.raw", columns(), cut_bytes=8))


def test_read_raw_refuses_a_missing_file(tmp_path):
    with pytest.raises(ReverseError, match="cannot read"):
        read_raw(tmp_path / "reverse_plateau.raw")


def test_read_raw_refuses_text(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\ti(vcl)\tcurrent\nValues:\n0\t0\n\t-1\n")
    with pytest.raises(ReverseError, match="Binary"):
        read_raw(path)


def test_command_prints_the_split(known_raw):
    run = subprocess.run([sys.executable, "-m", "nildar.reverse", str(known_raw)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["i_clamp_junction_a"]) == pytest.approx(1.194, rel=1e-5)
    assert float(figures["clamp_junction_pct"]) == pytest.approx(100 * 1.194 / 1.6301, rel=1e-5)
    assert float(figures["i_clamp_channel_a"]) == pytest.approx(0.006, rel=1e-5)
    assert float(figures["driver_pct"]) == pytest.approx(100 * 0.03 / 1.6301, rel=1e-5)
    assert float(figures["i_diode_a"]) == pytest.approx(0.4, rel=1e-5)
    assert float(figures["diode_pct"]) == pytest.approx(100 * 0.4 / 1.6301, rel=1e-5)


def test_command_fails_on_a_garbled_file(tmp_path):
    truncated = write_raw(tmp_path / "truncated.raw", columns(), cut_bytes=8)
    run = subprocess.run([sys.executable, "-m", "nildar.reverse", str(truncated)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
