# Picture of the CDAC layout

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.load_layer_props(lyp)
view.zoom_fit()
view.save_image(png, 1200, 640)
print(f"wrote {png}")
