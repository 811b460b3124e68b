# Routed trim register picture
import os
import sys
import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if len(sys.argv) != 2:
    sys.exit("usage: plot_layout.py FINAL_GDS")
out = os.path.join(root, "doc", "plots", "trim_register_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Read the merged GDS that the flow's finish stage writes
print(f"plot {sys.argv[1]}")
layout = db.Layout()
layout.read(sys.argv[1])

# Draw with the kit's layer colours on white
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, False)
view.load_layer_props(layers)
shown = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}

# Show diffusion, poly, local interconnect and metals only
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if (node.source_layer, node.source_datatype) not in shown:
        node.visible = False
    iterator.next()
view.max_hier()
view.zoom_fit()
view.save_image(out, 600, 600)
print(f"wrote {os.path.relpath(out, root)}")
