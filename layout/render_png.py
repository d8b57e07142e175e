"""Layout picture."""

import argparse

import klayout.db as db
import klayout.lay as lay

# Metal and device layers shown, with their colours
SHOWN = {
    (64, 20): 0x8080ff,
    (65, 20): 0x00c000,
    (66, 20): 0xff4040,
    (67, 20): 0xa060ff,
    (68, 20): 0x3070ff,
    (69, 20): 0xff80ff,
    (70, 20): 0x40e0e0,
    (71, 20): 0xffc040,
    (89, 44): 0xffffff,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    layout = view.cellview(index).layout()

    # Show the chosen layers only
    view.clear_layers()
    for (layer, datatype), colour in SHOWN.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1
        view.insert_layer(view.end_layers(), properties)

    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"render: wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
