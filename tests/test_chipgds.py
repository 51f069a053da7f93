"""Known answers for nildar.chipgds on small layouts written here, and both drawn macros in one layout."""
from pathlib import Path

import klayout.db as db
import pytest

from nildar.chipgds import ClashError, clashes, merge

ROOT = Path(__file__).parent.parent


def write(path, top, leaf_box, leaf="leaf", child_at=(0, 0)):
    """A top cell holding one instance of a leaf with one box on 68/20, in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    metal = layout.layer(68, 20)
    cell = layout.create_cell(leaf)
    cell.shapes(metal).insert(db.Box(*leaf_box))
    layout.create_cell(top).insert(db.CellInstArray(cell.cell_index(), db.Trans(*child_at)))
    layout.write(str(path))
    return path


def test_same_leaf_in_both_is_no_clash(tmp_path):
    a = write(tmp_path / "a.gds", "top_a", (0, 0, 1000, 500))
    b = write(tmp_path / "b.gds", "top_b", (0, 0, 1000, 500), child_at=(5000, 0))
    assert clashes([a, b]) == []
    layout = merge([a, b])
    assert sorted(cell.name for cell in layout.top_cells()) == ["top_a", "top_b"]
    assert layout.cell("leaf").bbox() == db.Box(0, 0, 1000, 500)


@pytest.mark.parametrize("first, second", [((0, 0, 1000, 500), (0, 0, 2000, 500)),
                                           ((0, 0, 2000, 500), (0, 0, 1000, 500))])
def test_leaf_drawn_differently_clashes_in_either_order(tmp_path, first, second):
    a = write(tmp_path / "a.gds", "top_a", first)
    b = write(tmp_path / "b.gds", "top_b", second)
    assert clashes([a, b]) == ["leaf"]
    assert clashes([b, a]) == ["leaf"]
    with pytest.raises(ClashError, match="same name, different contents: leaf"):
        merge([a, b])


def test_top_placing_its_leaf_elsewhere_clashes(tmp_path):
    a = write(tmp_path / "a.gds", "top", (0, 0, 1000, 500))
    b = write(tmp_path / "b.gds", "top", (0, 0, 1000, 500), child_at=(0, 700))
    assert clashes([a, b]) == ["top"]


def test_missing_or_garbled_file_fails(tmp_path):
    a = write(tmp_path / "a.gds", "top_a", (0, 0, 1000, 500))
    with pytest.raises(ClashError, match="no file"):
        clashes([a, tmp_path / "nokit.gds"])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(a.read_bytes()[:100])
    with pytest.raises(ClashError):
        clashes([a, garbled])


def test_both_drawn_macros_read_into_one_layout():
    """make layout writes both macros' GDS; without them this fails."""
    paths = [ROOT / "build" / "layout" / f"{macro}.gds" for macro in ("nildar", "nildar_3v3")]
    assert clashes(paths) == []
    layout = merge(paths)
    assert sorted(cell.name for cell in layout.top_cells()) == ["nildar", "nildar_3v3"]
