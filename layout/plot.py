"""Picture of a drawn macro (doc/macro.png, doc/macro_3v3.png) from its GDS in build/layout, in the kit's KLayout colours."""
import sys

import klayout.db as db
import klayout.lay as lay

def main(lyp, out, macro="nildar", width=1400, height=300):
    gds = f"build/layout/{macro}.gds"
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(macro)
    if top is None or top.bbox().empty():
        sys.exit(f"plot: {gds} has no drawn cell {macro}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(out, width, height)
    box = top.dbbox()
    print(f"plot: wrote {out} ({width} x {height} px) from {gds}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout/plot.py KIT.lyp OUT.png [MACRO]")
    main(*sys.argv[1:])
