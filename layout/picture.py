"""PNG of a drawn cell, for the documents."""

import os
import sys

import klayout.lay as lay

# klayout -zz -rd gds=... -rd png=... -r layout/picture.py
gds, png = globals().get("gds"), globals().get("png")
if not gds or not png:
    print("give -rd gds=FILE -rd png=FILE")
    sys.exit(2)
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 600)
print(f"wrote {png}")
