"""Slice layout picture"""

import sys

import klayout.db as db
import klayout.lay as lay

# metal and device layers worth showing, with their colours
LAYERS = {
    (1, 0): 0x00a000,    # Activ
    (5, 0): 0xd00000,    # GatPoly
    (8, 0): 0x4060ff,    # Metal1
    (10, 0): 0xc060ff,   # Metal2
    (30, 0): 0x00c0c0,   # Metal3
    (50, 0): 0xe0a000,   # Metal4
    (67, 0): 0x808080,   # Metal5
    (36, 0): 0xff6060,   # MIM
    (126, 0): 0x303030,  # TopMetal1
}


def main(arguments):
    if len(arguments) not in (2, 6):
        print("usage: render_slice.py GDS PNG [X1 Y1 X2 Y2]")
        return 2
    source, target = arguments[:2]
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS.items():
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    if len(arguments) == 6:
        x1, y1, x2, y2 = (float(value) for value in arguments[2:])
        view.zoom_box(db.DBox(x1, y1, x2, y2))
    else:
        view.zoom_fit()
    view.save_image(target, 1000, 800)
    print(f"render_slice: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
