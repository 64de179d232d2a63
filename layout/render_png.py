"""Render a GDS to a PNG with the kit's layer colours: render_png.py LAYOUT.gds OUT.png [WIDTH]."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

layout = db.Layout()
layout.read(source)
top = layout.top_cell()

# Only the top cell's labels are shown, since the generators' pin texts would bury them.
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)

view = lay.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
# Outlines only: stippled fills take the image past 200 kB.
view.set_config("no-stipple", "true")
view.set_config("grid-visible", "false")
view.set_config("default-text-size", "1.5")
view.zoom_fit()

box = top.dbbox()
height = round(width * box.height() / box.width())
view.save_image_with_options(target, width, height, 0, 0, 0, db.DBox(), False)
