# KLayout (klayout -zz -r leafpng.py -rd input=x.gds -rd output=x.png -rd lyp=sky130A.lyp):
# headless PNG of a leaf cell with the kit's layer colours.
import pya
view = pya.LayoutView()
view.load_layout(input, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(output, 1200, 1200)
