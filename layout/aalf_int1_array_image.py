import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds_path = os.path.join(root, "build", "gds", "aalf_int1_array.gds")
image_path = os.path.join(root, "doc", "aalf_int1_array.png")
layer_properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds_path, "sg13g2")
view.load_layer_props(layer_properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# plates and wiring only, so the array pattern stays readable at this size
shown = {(36, 0), (67, 0), (126, 0), (134, 0), (50, 0), (30, 0), (10, 0), (8, 0), (1, 0), (5, 0), (31, 0)}
node = view.begin_layers()
while not node.at_end():
    properties = node.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    node.next()

view.save_image(image_path, 900, 790)
print(f"wrote {os.path.relpath(image_path, root)}: {os.path.getsize(image_path) // 1024} kB")
