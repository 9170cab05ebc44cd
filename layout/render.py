"""Renders a drawn cell from its GDS to a PNG. Run with $PYTHON_EXE: python layout/render.py GDS PNG"""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour and fill of each drawn layer, bottom to top
STYLE = [
    ((64, 20), 0xb0b0ff, 4), ((65, 20), 0x30c030, 0), ((65, 44), 0x208020, 0),
    ((66, 20), 0xe02020, 0), ((66, 13), 0xff80ff, 0), ((67, 20), 0xa060d0, 5),
    ((68, 20), 0x4080ff, 5), ((69, 20), 0xe0a000, 5), ((70, 20), 0x00b0b0, 5),
    ((89, 44), 0x606060, 1), ((71, 20), 0xff6060, 5), ((72, 20), 0x8060ff, 5),
]


def render(gds, png, width=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (number, datatype), colour, pattern in STYLE:
        if layout.find_layer(number, datatype) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py GDS PNG")
    render(sys.argv[1], sys.argv[2])
