"""Both macros read into one layout, as an integrator's chip GDS reads them: a cell name that two files
give with different contents is a clash, which the read must not merge silently."""
import sys
from pathlib import Path

import klayout.db as db


class ClashError(Exception):
    """Two files give one cell name with different contents, or a file can't be read."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ClashError(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ClashError(f"{path}: {error}") from None
    if layout.cells() == 0:
        raise ClashError(f"{path}: no cell")
    return layout


def contents(layout, cell):
    """A cell's own shapes by layer and its instances, in database units, independent of their order."""
    shapes = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            shapes.append((info.layer, info.datatype, str(shape)))
    insts = [(layout.cell(inst.cell_index).name, str(inst.cell_inst.trans), inst.cell_inst.is_regular_array(),
              str(inst.cell_inst.a), str(inst.cell_inst.b), inst.cell_inst.na, inst.cell_inst.nb)
             for inst in cell.each_inst()]
    return sorted(shapes), sorted(insts)


def clashes(paths):
    """Cell names that two of the files give with different contents, in name order."""
    seen, found = {}, set()
    layouts = [(path, read(path)) for path in paths]
    for path, layout in layouts:
        for cell in layout.each_cell():
            here = (layout.dbu, contents(layout, cell))
            if cell.name in seen and seen[cell.name][1] != here:
                found.add(cell.name)
            seen.setdefault(cell.name, (path, here))
    return sorted(found)


def merge(paths):
    """One layout that holds every file's cells; a clash stops it."""
    found = clashes(paths)
    if found:
        raise ClashError("same name, different contents: " + ", ".join(found))
    layout = db.Layout()
    for path in paths:
        layout.read(str(path))
    return layout


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m nildar.chipgds A.gds B.gds ...", file=sys.stderr)
        return 2
    try:
        layout = merge(argv)
    except ClashError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    tops = sorted(cell.name for cell in layout.top_cells())
    print(f"{len(argv)} files, {layout.cells()} cells, top cells {' '.join(tops)}: no name clash")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
