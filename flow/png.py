from pathlib import Path

import klayout.lay as lay

LAYERS = [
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
gds = root / "build" / "flow" / "results" / "sky130hd" / "tobex_cal" / "base" / "6_final.gds"
png = root / "doc" / "flow_tobex_cal.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(str(gds), False)
view.max_hier()
view.clear_layers()

for source, name, color, dither in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{name} {source}@1"
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)

box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(str(png), WIDTH, height, 0, 0, 0, box, False)
print(f"{png} {png.stat().st_size // 1024} kB")
