"""Picture of the drawn core for the docs: $PYTHON_EXE layout/plot_core.py GDS PNG"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# layer/datatype, colour and fill; implants and wells are left out at this scale
layers = [
    ((65, 20), 0x2ca02c, 1),   # diffusion
    ((66, 20), 0xd62728, 1),   # poly
    ((67, 20), 0x8c8c8c, 1),   # local interconnect
    ((68, 20), 0x1f4fd0, 1),   # metal1
    ((69, 20), 0xc040c0, 1),   # metal2
    ((70, 20), 0x2ca02c, 5),   # metal3
    ((89, 44), 0xff8c00, 5),   # MIM capacitor
    ((71, 20), 0x8c5a1e, 5),   # metal4
    ((72, 20), 0xe0b000, 5),   # metal5
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, pattern in layers:
    props = lay.LayerProperties()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 800, 1100)

if not os.path.getsize(png):
    sys.exit(f"{png}: empty picture")
