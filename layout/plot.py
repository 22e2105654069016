import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, frame colour, stipple (KLayout's built-in patterns), shown from bottom to top
LAYERS = [
    ((64, 18), 0x6060a0, 0x404080, 1),   # deep n-well
    ((64, 20), 0xb0b0ff, 0x8080ff, 2),   # n-well
    ((65, 20), 0x40c040, 0x208020, 0),   # diffusion
    ((66, 20), 0xff4040, 0xc02020, 0),   # poly
    ((67, 20), 0x909090, 0x606060, 3),   # local interconnect
    ((68, 20), 0x4060ff, 0x2040c0, 4),   # met1
    ((69, 20), 0xc060ff, 0x9040c0, 5),   # met2
    ((70, 20), 0x20c0c0, 0x109090, 6),   # met3
    ((89, 44), 0xffa000, 0xc07000, 2),   # MIM capacitor
    ((71, 20), 0xe0e040, 0xa0a020, 7),   # met4
    ((72, 20), 0xff80c0, 0xc04080, 8),   # met5
]


# `make plot` runs this with $PYTHON_EXE, which has klayout, to make the layout views in doc/
def main():
    parser = argparse.ArgumentParser(description="PNG view of a GDS layout")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.gds)
    top = layout.top_cell()
    if top is None:
        sys.exit(f"{arguments.gds} has no single top cell")
    box = top.dbbox()
    height = max(1, int(arguments.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), fill, frame, stipple in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = fill
        properties.frame_color = frame
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(arguments.png, arguments.width, height)


if __name__ == "__main__":
    main()
