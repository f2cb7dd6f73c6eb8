# Layout picture

"""Generates doc/comparator_pair.png, a small picture of the comparator pair.

Draws the GDS that `make layout` writes with KLayout's own layer colours, all
levels of hierarchy shown, on a white background.

    $PYTHON_EXE layout/picture.py build/layout/comparator_pair.gds doc/comparator_pair.png
"""

import sys

import klayout.lay as lay

WIDTH = 1000

# Layers shown, GDS layer and datatype, with their colours
SHOWN = [
    (31, 0, 0xd0d0d0),   # NWell
    (1, 0, 0x20a020),    # Activ
    (5, 0, 0xd02020),    # GatPoly
    (8, 0, 0x2060d0),    # Metal1
    (10, 0, 0x8040c0),   # Metal2
    (30, 0, 0xe08020),   # Metal3
    (50, 0, 0x20a0a0),   # Metal4
    (36, 0, 0x606060),   # MIM
    (126, 0, 0x404040),  # TopMetal1
]


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.clear_layers()
    for layer, datatype, colour in SHOWN:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    print(f"picture: {box.width():.1f} x {box.height():.1f} um at {WIDTH} x {height} pixels")
    view.save_image(target, WIDTH, height)
    print(f"picture: wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
