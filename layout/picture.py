# Slice layout picture
#
# Run with `klayout -zz -r layout/picture.py -rd gds=build/layout/slice.gds -rd png=doc/layout.png`.

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image_with_options(png, 420, 800, 0, 0, 0, pya.DBox(), False)
print(f"picture of {gds} written to {png}")
