import argparse

import klayout.lay as lay

# DRAWN LAYERS SHOWN, BOTTOM FIRST
SHOWN = [
    ((64, 20), "nwell", 0x80a0ff, 3),
    ((65, 20), "diff", 0x30c030, 0),
    ((65, 44), "tap", 0x208020, 0),
    ((66, 20), "poly", 0xe03030, 0),
    ((66, 13), "poly resistor", 0xff9000, 0),
    ((67, 20), "li", 0xb080ff, 2),
    ((68, 20), "met1", 0x4060ff, 2),
    ((69, 20), "met2", 0xff60c0, 2),
    ((70, 20), "met3", 0x40d0d0, 2),
    ((89, 44), "capm", 0xffff40, 1),
    ((71, 20), "met4", 0xa0a0a0, 1),
    ((72, 20), "met5", 0xe0c080, 1),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.clear_layers()
    for (layer, datatype), name, colour, pattern in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = round(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_fit()
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
