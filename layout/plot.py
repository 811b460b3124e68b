# Layout picture of the drawn core
import os
import sys
import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
cells = sys.argv[1:] or ["core"]
out = os.path.join(root, "doc", "plots", "layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Place the cells side by side in one picture
layout = db.Layout()
top = layout.create_cell("picture")
x = 0
for name in cells:
    print(f"plot {name}")
    part = db.Layout()
    part.read(os.path.join(root, "build", "layout", f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(part.cell(name))
    box = cell.bbox()
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
    x += box.width() + 5000

# Draw with the kit's layer colours on white
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.show_layout(layout, False)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
box = top.bbox()
height = 1000
view.save_image(out, int(height * box.width() / box.height()) + 40, height)
print(f"wrote {os.path.relpath(out, root)}")
