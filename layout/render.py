"""Small PNG of a drawn cell, for the documents: python render.py GDS PNG [WIDTH]."""

import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): fill colour, drawn bottom to top
LAYERS = [
    ((64, 20), 0xb0b0ff),  # nwell
    ((65, 20), 0x30c030),  # diffusion
    ((65, 44), 0x208020),  # tap
    ((66, 20), 0xd03030),  # poly
    ((67, 20), 0x9060c0),  # li1
    ((68, 20), 0x3060ff),  # met1
    ((69, 20), 0xe0a000),  # met2
    ((70, 20), 0x00b0b0),  # met3
    ((89, 44), 0xff60ff),  # capm
    ((71, 20), 0x806040),  # met4
]


def render(gds, png, width=1200):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: render.py GDS PNG [WIDTH]")
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 1200)
