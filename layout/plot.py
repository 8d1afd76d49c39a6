import os
import sys

import klayout.lay as lay

# GDS layer and datatype, fill colour, drawn from the bottom up
SHOWN = [
    ((64, 20), 0x3060c0),   # nwell
    ((65, 20), 0x20a020),   # diff
    ((66, 20), 0xd02020),   # poly
    ((68, 20), 0x2060ff),   # met1
    ((69, 20), 0xd040d0),   # met2
    ((70, 20), 0x20c0c0),   # met3
    ((89, 44), 0xa0a000),   # capm
    ((71, 20), 0xff9000),   # met4
]


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot.py GDS PNG [WIDTH]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 900
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    view.max_hier()

    for (layer, datatype), colour in SHOWN:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    box = layout.top_cell().dbbox().enlarged(5, 5)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
