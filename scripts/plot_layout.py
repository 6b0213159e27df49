import argparse

import klayout.lay as lay

# LAYERS
# SG13G2 GDS layers, bottom to top. Each has a stipple so that the layers below show through.
LAYERS = [
    ("NWell", 31, 0, 0x268c6b, 2),
    ("Activ", 1, 0, 0x00ff00, 5),
    ("GatPoly", 5, 0, 0xbf4026, 1),
    ("Cont", 6, 0, 0x00ffff, 0),
    ("Metal1", 8, 0, 0x39bfff, 4),
    ("Via1", 19, 0, 0xccccff, 0),
    ("Metal2", 10, 0, 0xccccd9, 8),
    ("Metal3", 30, 0, 0xd80000, 6),
    ("Metal4", 50, 0, 0x93e837, 7),
    ("Metal5", 67, 0, 0xdcd146, 9),
    ("MIM", 36, 0, 0x268c6b, 3),
    ("TopMetal1", 126, 0, 0xffe6bf, 10),
]
# A routed logic block shows its rows as active area and then only its wires, which the cells' own
# layers would hide.
ROUTING = [
    ("Activ", 1, 0, 0xd8d8d8, 0),
    ("Metal2", 10, 0, 0x8080a0, 8),
    ("Metal3", 30, 0, 0xd80000, 6),
    ("Metal4", 50, 0, 0x93e837, 7),
    ("Metal5", 67, 0, 0xdcd146, 9),
    ("TopMetal1", 126, 0, 0xffe6bf, 10),
    ("TopMetal2", 134, 0, 0xff8000, 10),
]


def main():
    parser = argparse.ArgumentParser(description="Draw a small PNG of a built GDS.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=500, help="pixels; the height follows the layout")
    parser.add_argument("--routing", action="store_true", help="draw the rows and wires of a routed block")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false" if args.routing else "true")
    view.set_config("default-text-size", "0.4")
    view.load_layout(args.gds, False)
    view.max_hier()

    # Loading fills the layer list with every layer of the file, so it is emptied first.
    view.clear_layers()
    for name, layer, datatype, colour, stipple in ROUTING if args.routing else LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    box = view.active_cellview().layout().top_cell().dbbox()
    height = round(args.width * box.height() / box.width())
    view.zoom_fit()
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
