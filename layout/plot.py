# Draws a picture of one drawn cell from its GDS, such as doc/vdba_layout.png from build/gds/vdba.gds.
import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'klayout')
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0), (128, 0)}

gds = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/vdba.gds'
picture = sys.argv[2] if len(sys.argv) > 2 else 'doc/vdba_layout.png'
cell = sys.argv[3] if len(sys.argv) > 3 else None  # the only top cell by default

view = lay.LayoutView()
view.load_layout(gds, True)
cellview = view.cellview(0)
if cell:
    if cellview.layout().cell(cell) is None:
        raise SystemExit(f'{gds} has no cell {cell}')
    cellview.cell_name = cell
view.load_layer_props(os.path.join(KIT, 'tech', 'sg13g2.lyp'))
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')

# Only the drawing layers that show the placement and the wiring
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current().dup()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN or node.source_datatype == 25
    view.set_layer_properties(layers, node)
    layers.next()

box = cellview.cell.dbbox().enlarged(4, 2)  # room for the port labels on the outer spines
os.makedirs(os.path.dirname(picture) or '.', exist_ok=True)
view.save_image_with_options(picture, 1000, round(1000 * box.height() / box.width()), 0, 1, 0, box, False)
