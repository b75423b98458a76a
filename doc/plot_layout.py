# Renders a GDS to a PNG for the documents; run by make doc/core_layout.png
# as: klayout -zz -r doc/plot_layout.py with GDS, LYP and PNG in the environment.
import os
import pya

view = pya.LayoutView()
view.load_layout(os.environ["GDS"], True)
view.load_layer_props(os.environ["LYP"])
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(os.environ["PNG"], 1400, 420)
