# ------------------------------------------------------------------------------
# layout_png.py    picture of the routed logic from its GDS
# ------------------------------------------------------------------------------
# Runs under $PYTHON_EXE, whose klayout module has the layout view:
#   $PYTHON_EXE flow/layout_png.py 6_final.gds out.png

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SIZE = 640

# Routing layers of the kit's GDS map above the cells' own M1, lowest first
LAYERS = [
    ("M2", 20, 0, 0xd9534f),
    ("M3", 30, 0, 0x5cb85c),
    ("M4", 40, 0, 0xf0ad4e),
    ("M5", 50, 0, 0x9b59b6),
    ("M6", 60, 0, 0x17a2b8),
    ("M7", 70, 0, 0x6c757d),
]


def main(gds, out):
    if not Path(gds).is_file():
        raise SystemExit(f"layout_png: no file {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        raise SystemExit(f"layout_png: {gds} holds no top cell")

    # Routing only, without the cells' M1, which would cover the picture at this size
    for name, layer, datatype, colour in LAYERS:
        if layout.find_layer(db.LayerInfo(layer, datatype)) is None:
            continue
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        node.width = 0
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), SIZE, SIZE)
    if not Path(out).is_file():
        raise SystemExit(f"layout_png: no picture written to {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_png.py GDS PNG")
    main(*sys.argv[1:])
