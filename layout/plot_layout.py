# gs_core layout picture

import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# name, layer, fill colour, dither pattern
LAYERS = [
    ("nwell", "64/20", 0xe9ecef, 0),
    ("diff", "65/20", 0x2f9e44, 0),
    ("tap", "65/44", 0x8ce99a, 0),
    ("poly", "66/20", 0xe03131, 0),
    ("li", "67/20", 0xae3ec9, 1),
    ("met1", "68/20", 0x1c7ed6, 1),
    ("met2", "69/20", 0xf08c00, 1),
    ("met3", "70/20", 0x0ca678, 1),
    ("capm", "89/44", 0xfcc419, 0),
    ("met4", "71/20", 0x5f3dc4, 1),
    ("met5", "72/20", 0x495057, 1),
]

print("drawing %s" % gds)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.clear_layers()
for name, source, colour, pattern in LAYERS:
    props = lay.LayerProperties()
    props.source = source + "@%d" % (index + 1)
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

# keep the picture small enough for the repository
layout = view.cellview(index).layout()
bbox = view.cellview(index).cell.dbbox()
width = 1000
height = int(width * bbox.height() / bbox.width())
view.save_image(png, width, height)
print("wrote %s (%d x %d)" % (png, width, height))
