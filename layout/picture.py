#!/usr/bin/env python3
# div2 layout picture

import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser(description="Draw a GDS as a PNG with the kit's layer colours.")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=600)
parser.add_argument("--height", type=int, help="default: from the top cell's aspect ratio")
args = parser.parse_args()

# load the layout with the kit's layer properties
view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# hide the implants, which cover the devices
for layer in view.each_layer():
    if layer.source_layer in (93, 94, 95):
        layer.visible = False

# keep the cell's aspect ratio, with room for the margin that zoom_fit leaves
box = view.active_cellview().cell.dbbox()
height = args.height or round(args.width * box.height() / box.width()) + 40
view.save_image(args.png, args.width, height)
print(f"wrote {args.png} ({args.width} x {height})")
