"""A small PNG of one drawn cell: `python3 layout/png.py build/layout/CELL.gds docs/plots/layout_CELL.png`.

Draws the GDS with KLayout's Python module (the machine's $PYTHON_EXE has it) on the kit's own layer properties
(libs.tech/klayout/tech/sky130A.lyp under $PDK_ROOT), every hierarchy level shown, at most 900 pixels a side.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, size=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"png: the kit's layer properties are missing: {lyp}")
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = size / max(box.width(), box.height())
    view.save_image(png, int(box.width() * scale) + 20, int(box.height() * scale) + 20)
    print(f"png: {png} ({box.width():.2f} x {box.height():.2f} um)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
