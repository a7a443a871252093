# Render the drawn blocks to doc/layout.png
# The picture is generated from the GDS in build/layout by `make layout-png`.
import os
import sys

import pya

BUILD = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
OUT = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
CELLS = ["delay_line", "edge_combiner", "driver"]
LAYERS = {
    (64, 20): 0x80c0ff,   # nwell
    (65, 20): 0x40c040,   # diffusion
    (66, 20): 0xd03030,   # poly
    (67, 20): 0xa060c0,   # li1
    (68, 20): 0x3070ff,   # met1
    (69, 20): 0xe0a000,   # met2
    (70, 20): 0x20b0b0,   # met3
    (71, 20): 0xb08040,   # met4
    (89, 44): 0x606060,   # capm
}

# Place the three blocks side by side in one layout
print("reading", ", ".join(CELLS))
layout = pya.Layout()
top = layout.create_cell("barzel_core")
x = 0
for name in CELLS:
    source = pya.Layout()
    source.read(os.path.join(BUILD, name + ".gds"))
    cell = source.cell(name)
    target = layout.create_cell(name)
    target.copy_tree(cell)
    box = target.bbox()
    top.insert(pya.CellInstArray(target.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + int(2.0 / layout.dbu)

# Draw the chosen layers with a flat fill
view = pya.LayoutView()
index = view.show_layout(layout, False)
view.active_cellview().cell = top
view.max_hier()
view.clear_layers()
for (number, datatype), color in LAYERS.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(OUT, 900, 300)
print("wrote", OUT)
