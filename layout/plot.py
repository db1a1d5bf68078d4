import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/core_layout.png"
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.0")
view.load_layout(gds)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()

# implants and wells would hide the devices
hidden = {(93, 44), (94, 20), (95, 20), (125, 44), (64, 20), (66, 44), (67, 44), (68, 44), (69, 44)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.save_image(png, 1100, 800)
