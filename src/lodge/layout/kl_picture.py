# Run inside KLayout (klayout -zz -r kl_picture.py -rd gds=... -rd lyp=... -rd png=...), not imported by Python.
"""A PNG of the layout with the kit's layer colours, for the report."""
import pya

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821  (set by -rd)
view.load_layer_props(lyp)  # noqa: F821
view.max_hier()
view.zoom_fit()
view.save_image(png, int(width), int(height))  # noqa: F821
