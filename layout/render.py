import os

import pya

# klayout -zz -r layout/render.py [-rd gds=...] [-rd png=...] [-rd width=...]
source = globals().get("gds", "build/gds/rf_core.gds")
target = globals().get("png", "doc/rf_core_layout.png")
width = int(globals().get("width", 1000))

# LAYERS
# Lower layers are filled and the metals hatched or outlined, so the devices stay visible
# under the wiring. Hatching costs PNG size, so only met1 and met2 carry it.
SOLID, HOLLOW, LIGHT_LEFT, LIGHT_RIGHT = 0, 1, 5, 8
LAYERS = [
    ("nwell", "64/20", 0xdfe7f5, SOLID, 0),
    ("diffusion", "65/20", 0x8bc34a, SOLID, 0),
    ("tap", "65/44", 0xbcaaa4, SOLID, 0),
    ("poly", "66/20", 0xe53935, SOLID, 0),
    ("met1", "68/20", 0x1e88e5, LIGHT_LEFT, 1),
    ("met2", "69/20", 0xc2185b, LIGHT_RIGHT, 1),
    ("met3", "70/20", 0x00897b, HOLLOW, 2),
    ("capm", "89/44", 0xa1887f, SOLID, 0),
    ("met4", "71/20", 0xf57c00, HOLLOW, 2),
    ("met5", "72/20", 0x616161, HOLLOW, 2),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
view.load_layout(source, False)
view.max_hier()


def show(hatched):
    view.clear_layers()
    for name, layer, colour, pattern, frame in LAYERS:
        properties = pya.LayerPropertiesNode()
        properties.name = name
        properties.source = f"{layer}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern if hatched or pattern == SOLID else HOLLOW
        properties.width = frame
        view.insert_layer(view.end_layers(), properties)


# IMAGE
# The cell's own box, with a small margin, sets the height.
cell = view.active_cellview().cell
box = cell.dbbox()
margin = 0.01 * max(box.width(), box.height())
box = box.enlarged(margin, margin)
height = max(1, round(width * box.height() / box.width()))

# A dense layout can hatch the PNG past 150 kB, so it is then drawn again with outlined metals.
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
for hatched in (True, False):
    show(hatched)
    view.save_image_with_options(target, width, height, 0, 1, 0, box, False)
    if os.path.getsize(target) < 150000:
        break
print(f"{target}: {cell.name}, {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um, "
      f"{width} x {height} px, {os.path.getsize(target)} bytes")
