import os
import sys

import klayout.lay as lay

folder = sys.argv[1] if len(sys.argv) > 1 else "build/flow"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/decoder_layout.png"
gds = os.path.join(folder, "orfs/results/sky130hd/calquad_dec/base/6_final.gds")
colours = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/sky130hd/sky130hd.lyp")
if not os.path.exists(gds):
    sys.exit(f"plot: no routed layout at {gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()

# wells, implants, diffusion and the cell outlines (fill cells too) would hide the wiring
hidden = {(64, 20), (64, 44), (65, 20), (65, 44), (93, 44), (94, 20), (95, 20), (78, 44), (125, 44), (81, 4)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.save_image(png, 600, 600)
