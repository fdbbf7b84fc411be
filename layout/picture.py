# Layout picture
#
# Run with KLayout in batch mode:
#   klayout -zz -rd gds=IN.gds -rd png=OUT.png -rd width=900 -r layout/picture.py

import os

import pya

gds = globals().get("gds")
png = globals().get("png")
width = int(globals().get("width", "900"))
if not gds or not png:
    raise SystemExit("picture.py: give -rd gds=IN.gds -rd png=OUT.png")
if not os.path.isfile(gds):
    raise SystemExit(f"picture.py: no layout at {gds}")

# load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# keep the picture's aspect ratio
box = view.cellview(0).layout().top_cell().dbbox()
height = max(1, round(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"picture.py: wrote {png}, {width} x {height} pixels")
