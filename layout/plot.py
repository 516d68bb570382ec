import sys

import klayout.lay as lay

# LAYER COLOURS
LAYERS = [
    ("64/20", 0x80c080, 0.25),  # nwell
    ("65/20", 0x20a020, 0.6),   # diffusion
    ("65/44", 0x806000, 0.6),   # taps
    ("66/20", 0xd02020, 0.7),   # poly
    ("67/20", 0x9040c0, 0.35),  # li
    ("68/20", 0x2060e0, 0.45),  # met1
    ("69/20", 0xe0a000, 0.45),  # met2
    ("70/20", 0x20c0c0, 0.35),  # met3
    ("89/44", 0xa0a0a0, 0.5),   # capm
    ("71/20", 0xe060a0, 0.3),   # met4
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
for spec, colour, alpha in LAYERS:
    layer, datatype = map(int, spec.split("/"))
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if alpha > 0.5 else 1
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
scale = 1400 / max(box.width(), box.height())
view.save_image(png, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
