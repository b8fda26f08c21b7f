import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = [
    ("64/20", "nwell", 0xc8c8a0, 1),
    ("65/20", "diff", 0x3fa34d, 2),
    ("65/44", "tap", 0x2e7d32, 2),
    ("66/20", "poly", 0xd32f2f, 3),
    ("67/20", "li1", 0x8e24aa, 5),
    ("68/20", "met1", 0x1e88e5, 6),
    ("68/44", "via", 0x0d47a1, 0),
    ("69/20", "met2", 0xfb8c00, 7),
    ("69/44", "via2", 0xe65100, 0),
    ("70/20", "met3", 0x00897b, 8),
    ("68/5", "met1 label", 0x000000, 1),
    ("69/5", "met2 label", 0x000000, 1),
]

# the routed logic, from the OpenROAD flow
ROUTED_LAYERS = [
    ("64/20", "nwell", 0xe0e0c8, 1),
    ("66/20", "poly", 0xd32f2f, 3),
    ("67/20", "li1", 0xb39ddb, 5),
    ("68/20", "met1", 0x1e88e5, 6),
    ("69/20", "met2", 0xfb8c00, 7),
    ("70/20", "met3", 0x00897b, 8),
    ("71/20", "met4", 0x8e24aa, 9),
    ("72/20", "met5", 0x6d4c41, 10),
]

WIDTH = 800

root = Path(__file__).resolve().parent.parent
if sys.argv[1:2] == ["routed"]:
    gds = root / "build" / "flow" / "results" / "sky130hd" / "tobex_cal" / "base" / "6_final.gds"
    png = root / "doc" / "flow_tobex_cal.png"
    layers, labels, margin = ROUTED_LAYERS, False, 1.0
else:
    cell = sys.argv[1]
    gds = root / "build" / "gds" / f"{cell}.gds"
    png = root / "doc" / f"layout_{cell}.png"
    layers, labels, margin = LAYERS, True, 0.5

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
if labels:
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
view.load_layout(str(gds), False)
view.max_hier()
view.clear_layers()

for source, name, color, dither in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{name} {source}@1"
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)

box = view.active_cellview().cell.dbbox().enlarged(margin, 1.0)
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(str(png), WIDTH, height, 0, 0, 0, box, False)
print(f"{png} {png.stat().st_size // 1024} kB")
