# Render the core layout to a small PNG: klayout -zz -r layout/plot.py -rd gds=... -rd png=... -rd lyp=...
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1400)
