import os
import sys

import klayout.db as db
import klayout.lay as lay

cell = sys.argv[1]
view = lay.LayoutView()
view.load_layout(f"build/layout/{cell}.gds")
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# keep the picture small: devices, metals and the capacitors only
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

# the picture takes the cell's own proportions
box = view.active_cellview().cell.dbbox()
width = 1000
height = int(width * box.height() / box.width()) + 40
view.resize(width, height)
view.zoom_fit()
view.save_image(f"doc/layout_{cell}.png", width, height)
