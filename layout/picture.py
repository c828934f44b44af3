# ------------------------------------------------------------------
# picture.py  PNG of a drawn cell from its GDS
# ------------------------------------------------------------------
import sys

from klayout import lay

source, target = sys.argv[1], sys.argv[2]
width, height = 360, 1100

view = lay.LayoutView()
view.load_layout(source, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# metal and contact layers off, so the wells, diffusion and gates show
hidden = {(67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (66, 44), (67, 20)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.save_image(target, width, height)
