"""Picture of a GDS with the metals, MIM and wells in flat colours (run with klayout's Python)."""
import argparse

import klayout.lay as lay

COLOURS = {"64/20": 0xd0d0ff, "65/20": 0x40a040, "66/20": 0xc04040, "67/20": 0xb080ff, "68/20": 0x4060ff,
           "69/20": 0xff40ff, "70/20": 0x20c0c0, "71/20": 0xffa000, "72/20": 0x606060, "89/44": 0xff6060}

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--size", default="1400x600")
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(args.gds, True)
view.max_hier()
view.zoom_fit()
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    colour = next((value for key, value in COLOURS.items() if node.source.startswith(key + "@")), None)
    node.visible = colour is not None
    if colour is not None:
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 12 if colour == COLOURS["72/20"] else 5
    view.set_layer_properties(layers, node)
    layers.next()
width, height = map(int, args.size.split("x"))
view.save_image(args.png, width, height)
