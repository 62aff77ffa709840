# Layout picture for the docs: klayout -zz -r layout/plot.py -rd gds=... -rd png=...
import os
import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()

# implants and markers hide the devices at this scale
hidden = {(93, 44), (94, 20), (95, 20), (78, 44), (81, 4), (81, 14), (235, 4), (64, 5), (67, 44), (68, 44)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
width = 900
view.save_image(png, width, int(width * box.height() / box.width()))
