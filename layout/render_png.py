# Render a drawn cell's GDS to a small PNG with the kit's layer colours (KLayout, no display).
#   QT_QPA_PLATFORM=offscreen klayout -z -rd gds=build/layout/titlo_pair.gds -rd png=docs/titlo_pair_layout.png -r layout/render_png.py
import os
import pya as lay

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 570)
