# Generates doc/layout.png, the drawn blocks side by side: $PYTHON_EXE layout/png.py OUT.png A.gds B.gds ...
import os
import sys

import klayout.db as db
import klayout.lay as lay

png, sources = sys.argv[1], sys.argv[2:]
GAP = 20.0

# every block as an instance of one top cell, bottoms aligned, with its name below it
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("blocks")
names = layout.layer(70, 5)
x = 0.0
for path in sources:
    block = db.Layout()
    block.read(path)
    cell = layout.create_cell(block.top_cell().name)
    cell.copy_tree(block.top_cell())
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    text = db.DText(cell.name, db.DTrans(x + box.width() / 2, -12.0))
    text.size = 8.0
    top.shapes(names).insert(text)
    x += box.width() + GAP
merged = os.path.join(os.path.dirname(os.path.abspath(png)), ".blocks.gds")
layout.write(merged)

view = lay.LayoutView()
view.load_layout(merged, True)
os.remove(merged)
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
width = 1600
height = int(width * extent.height() / extent.width())
view.save_image_with_options(png, width, height, 0, 0, 0, extent.enlarged(2.0, 2.0), False)
