# Writes a PNG picture of a drawn cell's GDS, for the documentation: python3 layout/picture.py GDS PNG
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
view.add_missing_layers()
view.zoom_fit()
view.save_image(png, 640, 640)
