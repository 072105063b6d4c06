"""Picture of a drawn block"""

# Run as: klayout -zz -rd gds=FILE -rd png=FILE [-rd width=PIXELS] -r layout/png.py
import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
pixels = int(globals().get("width", 1000))

# load the block with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, False)  # noqa: F821
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# size the picture to the block's aspect
box = view.cellview(0).layout().top_cell().dbbox()
height = max(1, round(pixels * box.height() / box.width()))
view.resize(pixels, height)
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
view.save_image(png, pixels, height)  # noqa: F821
print(f"png: wrote {png} ({pixels} x {height})")  # noqa: F821
