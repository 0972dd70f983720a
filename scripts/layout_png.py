"""Draw a small PNG of a block's layout (GDS) for the docs, with KLayout's own layer colours.

Usage: $PYTHON_EXE scripts/layout_png.py build/layout/quad.gds doc/layout_quad.png [width_px]
The layer properties come from the kit's KLayout set-up ($PDK_ROOT/sky130A/libs.tech/klayout).
Fails (exit 1) on a missing input or an empty layout.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__)
        return 2
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 800
    if not os.path.isfile(gds):
        print(f"layout_png: no layout {gds}")
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    cv = view.active_cellview()
    box = cv.cell.dbbox()
    if box.empty():
        print(f"layout_png: {gds} has an empty top cell")
        return 1
    view.zoom_box(box.enlarged(box.width() * 0.03, box.height() * 0.03))
    height = max(100, int(width * box.height() / max(box.width(), 1e-9)))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, width, height)
    print(f"layout_png: wrote {png} ({width} x {height} px) of {cv.cell.name}, "
          f"{box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
