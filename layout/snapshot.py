# -----------------------------------------------------------------------------
# snapshot.py    PNG of a GDS with the kit's layer colours
# -----------------------------------------------------------------------------
# Run as: klayout -zz -r layout/snapshot.py -rd gds=IN.gds -rd png=OUT.png

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821  given with -rd
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)  # noqa: F821
