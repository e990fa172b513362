# Picture of the core layout
# Generates doc/layout_core.png from build/layout/core.gds (make plot).
import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/layout_core.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the cell with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Write a small picture, tall like the cell
box = view.active_cellview().cell.dbbox()
height = 900
width = max(200, int(height * box.width() / box.height()))
view.save_image(target, width, height)
print(f"wrote {target} ({width} x {height}, {os.path.getsize(target) // 1024} kB)")
