"""Picture of the drawn core for docs/core.png: the clamp and, to its right, the driver, from the GDS
that layout/draw.tcl writes (build/layout/), in the kit's KLayout colours. Run by `make layout-png`
with $PYTHON_EXE (the klayout module); the PNG is committed, the GDS never."""
import sys

import klayout.db as db
import klayout.lay as lay

GDS = ("build/layout/clamp.gds", "build/layout/driver.gds")
GAP_UM = 10.0


def main(lyp, out, width=1200, height=360):
    top = db.Layout()
    top.dbu = 0.001
    core = top.create_cell("core")
    x = 0.0
    for path in GDS:
        part = db.Layout()
        part.read(path)
        cell = part.top_cell()
        if cell is None or cell.bbox().empty():
            sys.exit(f"plot: {path} has no drawn top cell")
        box = cell.dbbox()
        new = top.create_cell(cell.name)
        new.copy_tree(cell)
        shift = db.DTrans(x - box.left, -box.center().y)
        core.insert(db.DCellInstArray(new.cell_index(), shift))
        x += box.width() + GAP_UM
    top.write("build/layout/core_plot.gds")
    view = lay.LayoutView()
    view.load_layout("build/layout/core_plot.gds", True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(out, width, height)
    print(f"plot: wrote {out} ({width} x {height} px) from {', '.join(GDS)}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout/plot.py KIT.lyp OUT.png")
    main(sys.argv[1], sys.argv[2])
