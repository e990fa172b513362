# Picture of the drawn blocks
# Generates doc/layout_blocks.png from the blocks' GDS files in build/layout (make plot).
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) < 3:
    raise SystemExit("usage: plot.py PICTURE.png BLOCK.gds ...")
target, sources = sys.argv[1], sys.argv[2:]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Place the blocks side by side, bottoms aligned, 20 um apart
combined = db.Layout()
combined.dbu = 0.001
top = combined.create_cell("blocks")
x = 0.0
for source in sources:
    layout = db.Layout()
    layout.read(source)
    cell = layout.top_cell()
    box = cell.dbbox()
    copy = combined.create_cell(cell.name)
    copy.copy_tree(cell)
    top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    print(f"{cell.name}: {box.width():.1f} x {box.height():.1f} um at x = {x:.1f} um")
    x += box.width() + 20.0

# Show them with the kit's layer colours
with tempfile.TemporaryDirectory() as folder:
    path = os.path.join(folder, "blocks.gds")
    combined.write(path)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(path, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # Write a small picture, shaped like the row of blocks
    box = top.dbbox()
    height = 700
    width = max(300, min(1800, int(height * box.width() / box.height())))
    view.save_image(target, width, height)
print(f"wrote {target} ({width} x {height}, {os.path.getsize(target) // 1024} kB)")
