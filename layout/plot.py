import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, datatype, fill colour and stipple
LAYERS = [
    ("nwell", 64, 20, 0x8c8cff, 2),
    ("diff", 65, 20, 0x2ca02c, 0),
    ("tap", 65, 44, 0x98df8a, 0),
    ("poly", 66, 20, 0xd62728, 0),
    ("licon", 66, 44, 0x000000, 0),
    ("li1", 67, 20, 0xe377c2, 1),
    ("mcon", 67, 44, 0x333333, 0),
    ("met1", 68, 20, 0x1f77b4, 1),
    ("via", 68, 44, 0x111111, 0),
    ("met2", 69, 20, 0xff7f0e, 1),
    ("labels", 68, 5, 0x000000, 1),
    ("labels", 69, 5, 0x000000, 1),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "0.6")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1100, 400)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
