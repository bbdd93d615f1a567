# ============================================================================
# layout_png.py  Picture of a GDS for the documentation
# ============================================================================
import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900)
parser.add_argument("--height", type=int, default=1000)
parser.add_argument("--layers", default="")
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(args.gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# optional filter of layers to show, as "68/20,69/20"
if args.layers:
    keep = set(args.layers.split(","))
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in keep
        it.next()

view.zoom_fit()
view.save_image(args.png, args.width, args.height)
