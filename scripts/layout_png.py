"""Render the core's GDS as a small PNG for the documentation.

Run with `klayout -zz -r scripts/layout_png.py -rd gds=... -rd png=...`.
"""

import sys

import pya

LAYERS = [
    # layer, datatype, colour, name
    (64, 20, 0x80c080, "nwell"),
    (65, 20, 0x40a040, "diff"),
    (66, 20, 0xd04040, "poly"),
    (67, 20, 0xa060d0, "li1"),
    (68, 20, 0x4060e0, "met1"),
    (69, 20, 0xe0a030, "met2"),
    (70, 20, 0x30b0b0, "met3"),
    (71, 20, 0xd060a0, "met4"),
    (89, 44, 0x808080, "capm"),
]


def main():
    gds = globals().get("gds")
    png = globals().get("png")
    if not gds or not png:
        print("layout_png: give -rd gds=FILE -rd png=FILE", file=sys.stderr)
        sys.exit(1)
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = pya.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 520, 1200)


main()
