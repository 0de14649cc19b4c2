#------------------------------------------------------------------------------
# plot_layout.py  PNG of a built GDS with the kit's layer colours
#------------------------------------------------------------------------------
# Run:  klayout -zz -r layout/plot_layout.py -rd gds=build/gds/si_int2.gds \
#           -rd png=doc/plots/si_int2_layout.png      (make layout-plot)
# Only the layers that show the floorplan are drawn: Activ, GatPoly, Metal1
# to Metal4 and NWell. The image is kept small for the notes.
import os

import pya

GDS = gds    # noqa: F821  (klayout -rd gds=...)
PNG = png    # noqa: F821  (klayout -rd png=...)
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0)}
WIDTH = 1600

lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(lyp)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    it.next()
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = max(100, int(WIDTH * box.height() / box.width()))
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, box, False)
print("wrote %s (%d x %d)" % (PNG, WIDTH, height))
