# Picture of a drawn block, run by `make layout-png` as klayout -zz -rd gds=... -rd png=... -rd note=... -r layout/picture.py

import os
import sys

import pya

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (given with -rd)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# the run that made the picture, written under the drawing
extent = view.active_cellview().cell.dbbox()
caption = pya.Annotation()
caption.p1 = pya.DPoint(extent.left, extent.bottom - 0.04 * extent.height())
caption.p2 = pya.DPoint(extent.right, extent.bottom - 0.04 * extent.height())
caption.fmt = note  # noqa: F821
caption.style = pya.Annotation.StyleLine
view.insert_annotation(caption)
view.zoom_fit()

# a flat block is given a lower picture with -rd height=...
view.save_image(png, 900, int(globals().get("height", 900)))  # noqa: F821
if not os.path.isfile(png) or os.path.getsize(png) == 0:  # noqa: F821
    print(f"could not write {png}", file=sys.stderr)  # noqa: F821
    sys.exit(1)
