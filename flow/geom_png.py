# Picture of one cell's layout; run as: klayout -zz -r flow/geom_png.py -rd gds=IN.gds -rd png=OUT.png [-rd lyp=LAYERS.lyp]
# (variables gds, png, lyp come from -rd; pya is KLayout's own module in this context)
import os
import sys
import pya


def fail(msg):
    print("geom_png: " + msg, file=sys.stderr)
    sys.exit(1)


if not os.path.isfile(gds):
    fail(f"{gds}: file not found")
view = pya.LayoutView()
try:
    view.load_layout(gds, True)
except Exception as e:
    fail(f"{gds}: cannot read GDS ({str(e).splitlines()[0]})")
lyp_file = globals().get("lyp", "")
if lyp_file:
    if not os.path.isfile(lyp_file):
        fail(f"{lyp_file}: layer properties file not found")
    view.load_layer_props(lyp_file, True)  # True: layers missing from the file get defaults
# Every layer present is shown (the kit's file hides some purposes); wide met1 rails and
# poly are drawn hollow so the pin names under them stay readable.
HOLLOW = {(68, 20), (68, 16), (66, 20)}
it = view.begin_layers()
while not it.at_end():
    lp = it.current().dup()
    lp.visible = True
    if (lp.source_layer, lp.source_datatype) in HOLLOW:
        lp.dither_pattern = 1  # outline only
    view.set_layer_properties(it, lp)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.25")
view.set_config("text-font", "0")
view.set_config("text-color", "#000000")
view.set_config("text-lazy-rendering", "false")
view.set_config("apply-text-trans", "false")
view.max_hier()
view.zoom_fit()
tmp = png + ".tmp.png"
# The picture follows the cell's aspect (a composed flop is ~15 times wider than high):
# 150 pixels per um, 6000 at most across.
box = view.cellview(0).layout().top_cell().dbbox()
scale = min(150.0, 6000.0 / max(box.width(), 1e-3))
view.save_image(tmp, max(300, int(box.width() * scale) + 60), max(300, int(box.height() * scale) + 60))
os.replace(tmp, png)
print(f"geom_png: wrote {png}")
