import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds_path = os.path.join(root, "build", "gds", f"{cell}.gds")
image_path = os.path.join(root, "doc", f"{cell}.png")
layer_properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# layers shown and image size, in pixels, of each drawn cell
# the array shows plates and wiring only, so its pattern stays readable at this size
views = {
    "aalf_int1_array": ({(36, 0), (67, 0), (126, 0), (134, 0), (50, 0), (30, 0), (10, 0), (8, 0), (1, 0), (5, 0),
                         (31, 0)}, (900, 790)),
    "aalf_ota": ({(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0), (14, 0)}, (520, 920)),
}
if cell not in views:
    raise SystemExit(f"error: no view is set for {cell}")
shown, size = views[cell]

view = pya.LayoutView()
view.load_layout(gds_path, "sg13g2")
view.load_layer_props(layer_properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

node = view.begin_layers()
while not node.at_end():
    properties = node.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    node.next()

view.save_image(image_path, *size)
print(f"wrote {os.path.relpath(image_path, root)}: {os.path.getsize(image_path) // 1024} kB")
