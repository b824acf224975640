# Renders build/layout/bgr_core.gds to a PNG: klayout -zz -rd gds=IN -rd png=OUT -r layout/bgr_core_png.py
import os
import pya

layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(layer_file)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# the implant, marker and identification layers hide the devices, so only wells, diffusion,
# poly and the metals are shown
shown = {64, 65, 66, 67, 68, 69, 70, 71, 75, 89, 44}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = properties.source_layer in shown and properties.source_datatype in (20, 44, 0)
    view.set_layer_properties(layer, properties)
    layer.next()

# the longer side gets 1100 pixels
box = view.active_cellview().layout().top_cell().dbbox()
scale = 1100 / max(box.width(), box.height())
view.save_image(png, round(box.width() * scale), round(box.height() * scale))
