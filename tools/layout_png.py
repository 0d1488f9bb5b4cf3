# PNG of a GDS top cell: $PYTHON_EXE tools/layout_png.py IN.gds OUT.png [WIDTH]
import sys

import pya

# layer, datatype, fill colour, pattern, label
LAYERS = [
    (31, 0, 0xc8e6c9, 0, "NWell"),
    (1, 0, 0x66bb6a, 0, "Activ"),
    (14, 0, 0xffcc80, 1, "pSD"),
    (5, 0, 0xe53935, 0, "GatPoly"),
    (6, 0, 0x212121, 0, "Cont"),
    (8, 0, 0x1e88e5, 2, "Metal1"),
    (10, 0, 0x8e24aa, 2, "Metal2"),
    (30, 0, 0xfb8c00, 2, "Metal3"),
    (50, 0, 0x00897b, 2, "Metal4"),
    (67, 0, 0x9e9d24, 3, "Metal5"),
    (36, 0, 0x6d4c41, 3, "MIM"),
    (126, 0, 0x546e7a, 3, "TopMetal1"),
]


def render(source, target, width=800):
    view = pya.LayoutView()
    view.load_layout(source, False)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, pattern, name in LAYERS:
        properties = pya.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(round(width * box.height() / box.width())))
    view.save_image(target, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: layout_png.py IN.gds OUT.png [WIDTH]")
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 800)
