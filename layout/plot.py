import os
import sys
import tempfile

import klayout.db as db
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

# space between cells drawn side by side, um
GAP = 20


def side_by_side(paths, merged):
    layout = db.Layout()
    tops = []
    for path in paths:
        before = {cell.cell_index() for cell in layout.each_cell()}
        layout.read(path)
        new = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
        tops.extend(new)
    top = layout.create_cell("plot")
    x = 0
    for cell in tops:
        box = cell.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP
    layout.write(merged)


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot.py PNG GDS [GDS ...]")
    png, paths = sys.argv[1], sys.argv[2:]
    for path in paths:
        if not os.path.isfile(path):
            sys.exit(f"no layout at {path}")
    width = 900

    with tempfile.TemporaryDirectory() as folder:
        merged = os.path.join(folder, "plot.gds")
        side_by_side(paths, merged)

        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        index = view.load_layout(merged, False)
        layout = view.cellview(index).layout()
        view.select_cell(layout.cell("plot").cell_index(), index)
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

        box = layout.cell("plot").dbbox().enlarged(5, 5)
        height = max(1, round(width * box.height() / box.width()))
        view.resize(width, height)
        view.zoom_box(box)
        view.save_image(png, width, height)


if __name__ == "__main__":
    main()
