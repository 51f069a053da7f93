"""Picture of the drawn macro (doc/macro.png) from build/layout/nildar.gds, in the kit's KLayout colours."""
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/nildar.gds"


def main(lyp, out, width=1400, height=300):
    layout = db.Layout()
    layout.read(GDS)
    top = layout.cell("nildar")
    if top is None or top.bbox().empty():
        sys.exit(f"plot: {GDS} has no drawn cell nildar")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(out, width, height)
    box = top.dbbox()
    print(f"plot: wrote {out} ({width} x {height} px) from {GDS}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout/plot.py KIT.lyp OUT.png")
    main(sys.argv[1], sys.argv[2])
