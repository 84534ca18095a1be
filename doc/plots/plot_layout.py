# ----------------------------------------------------------------------
# plot_layout.py    picture of the drawn CDAC array
# ----------------------------------------------------------------------
# Run from the project root after make gds:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#       klayout -zz -r doc/plots/plot_layout.py

import os

import pya

GDS    = "build/gds/cdac_array.gds"
TARGET = "doc/plots/cdac_layout.png"
LYP    = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN  = {(10, 0), (30, 0), (67, 0), (36, 0), (126, 0), (134, 0)}
WIDTH, HEIGHT = 900, 720

if not os.path.isfile(GDS):
    raise SystemExit(f"no layout at {GDS}: run make gds first")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Metal2 buses, Metal3 tracks, Metal5 plates, MIM, TopMetal1 and TopMetal2
layout = view.cellview(0).layout()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    info = layout.get_info(props.layer_index())
    props.visible = (info.layer, info.datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()

view.max_hier()
view.zoom_fit()
view.save_image(TARGET, WIDTH, HEIGHT)
