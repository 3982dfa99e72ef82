"""A small PNG of one drawn cell: `python3 layout/png.py build/layout/CELL.gds docs/plots/layout_CELL.png [RUN]`.

Draws the GDS with KLayout's Python module (the machine's $PYTHON_EXE has it) on the kit's own layer properties
(libs.tech/klayout/tech/sky130A.lyp under $PDK_ROOT), every hierarchy level shown, at most 900 pixels a side. RUN,
when given, names the build that drew the GDS; it goes into the PNG's Source text (the datasheet's caption reads it).
"""
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay


def add_source(png, text):
    """The PNG with a tEXt chunk `Source` (text) after its header chunk."""
    data = open(png, "rb").read()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        sys.exit(f"png: {png} is not a PNG")
    end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    body = b"tEXt" + b"Source\0" + text.encode("latin-1", "replace")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body) & 0xffffffff)
    open(png, "wb").write(data[:end] + chunk + data[end:])


def main(gds, png, size=900, source=None):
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
    if source:
        add_source(png, source)
    print(f"png: {png} ({box.width():.2f} x {box.height():.2f} um)")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], source=sys.argv[3] if len(sys.argv) == 4 else None)
