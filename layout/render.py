# Picture of a drawn cell: klayout -zz -r layout/render.py -rd gds=GDS -rd png=PNG

import pya

# Only the front end, Metal1 and Via1 are shown, since the row lines and
# bitlines above them would hide the devices.
SHOWN = {
    (31, 0): ("NWell", 0xfff3c4, 0xc9a227, 0),
    (14, 0): ("pSD", 0xffe0b2, 0xef6c00, 1),
    (1, 0): ("Activ", 0x81c784, 0x2e7d32, 0),
    (5, 0): ("GatPoly", 0xe53935, 0xb71c1c, 0),
    (8, 0): ("Metal1", 0x1e88e5, 0x0d47a1, 5),
    (6, 0): ("Cont", 0x212121, 0x000000, 0),
    (19, 0): ("Via1", 0x8e24aa, 0x4a148c, 0),
}
PIXELS = 1600

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, False)
layout = view.cellview(index).layout()
view.max_hier()
view.clear_layers()

for (number, datatype), (name, fill, frame, pattern) in SHOWN.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color, props.frame_color, props.dither_pattern = fill, frame, pattern
    view.insert_layer(view.end_layers(), props)

area = layout.top_cell().dbbox().enlarged(0.5, 0.5)
height = round(PIXELS * area.height() / area.width())
view.save_image_with_options(png, PIXELS, height, 0, 0, 0, area, False)
