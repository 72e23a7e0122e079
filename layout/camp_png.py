# Generates doc/camp_layout.png from build/layout/camp.gds (run with $PYTHON_EXE, after make layout)
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/camp.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/camp_layout.png"

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# Implants, wells and markers hide the devices at this scale, so we show only the
# conductors and the well outline.
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (70, 5)}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    if (props.source_layer, props.source_datatype) not in shown:
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

extent = view.active_cellview().layout().top_cell().dbbox()
width = 1200
height = int(width * extent.height() / extent.width())
view.save_image_with_options(png, width, height, 0, 0, 0, extent.enlarged(2.0, 2.0), False)
