"""Renders a GDS to a PNG with the kit's layer colours: png.py GDS PNG [WIDTH]."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

# only the top cell's texts (the port labels) are shown, not the devices' own annotations
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.show_layout(layout, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
extent = top.dbbox().enlarged(12, 4)
view.zoom_box(extent)
view.save_image_with_options(png, width, round(width * extent.height() / extent.width()), 0, 0, 0, db.DBox(), False)
