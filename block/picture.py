# ============================================================================
# picture.py          PNG of the routed block, KLayout batch mode
# ============================================================================

# Run as: klayout -b -r block/picture.py -rd gds=FILE -rd png=FILE
# Every layer of the kit's layer properties is drawn, cell contents to the
# bottom of the hierarchy.

import sys

import klayout.db as db
import klayout.lay as lay

WIDTH  = 680
HEIGHT = 800

names = globals()
for key in ("gds", "png", "lyp"):
    if key not in names:
        print(f"picture: error: -rd {key}=FILE is missing", file=sys.stderr)
        sys.exit(2)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
print(f"picture: {png}")
