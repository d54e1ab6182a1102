# Layout picture

# Run in KLayout's batch mode:
#   klayout -zz -r layout/layout_png.py -rd gds=build/layout/CELL.gds -rd png=doc/CELL.png
# The kit's layer properties give the colours; only the drawn layers up to metal 1 are shown.

import os

import pya

# Layers shown, as GDS layer/datatype
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (64, 5), (67, 5), (68, 5)}

# Read the cell
gds_path = gds  # noqa: F821 (set by -rd)
png_path = png  # noqa: F821 (set by -rd)
print(f"layout_png: reading {gds_path}")
view = pya.LayoutView()
view.load_layout(gds_path, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# Hide every layer but the drawn ones
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    # The kit's colour for local interconnect is too pale on white
    if (node.source_layer, node.source_datatype) == (67, 20):
        node.fill_color = 0xC08000
        node.frame_color = 0xC08000
    view.set_layer_properties(layers, node)
    layers.next()

# Write the picture
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "0.25")
view.set_config("apply-text-trans", "false")
view.zoom_fit()
view.save_image(png_path, 640, 440)
print(f"layout_png: wrote {png_path} ({os.path.getsize(png_path)} bytes)")
