# ------------------------------------------------------------------------------
# png.py   Small picture of a layout for the documents
# ------------------------------------------------------------------------------
# Run as: klayout -zz -r layout/png.py -rd gds=build/gds/leota_core.gds -rd png=doc/leota_core.png
import pya

# GDS layer, fill colour, draw order bottom up
LAYERS = [
    ((1, 0),   0x20a020),   # Activ
    ((5, 0),   0xd03030),   # GatPoly
    ((128, 0), 0xff8000),   # PolyRes
    ((8, 0),   0x3060ff),   # Metal1
    ((10, 0),  0xb040ff),   # Metal2
    ((30, 0),  0x00b0b0),   # Metal3
    ((50, 0),  0xc0a000),   # Metal4
    ((67, 0),  0x808080),   # Metal5
    ((36, 0),  0xff40a0),   # MIM
    ((126, 0), 0xe0c080),   # TopMetal1
    ((134, 0), 0x60a0ff),   # TopMetal2
]
WIDTH = 900

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, False)
view.max_hier()

for (layer, datatype), colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.width = 1
    view.insert_layer(view.end_layers(), props)

view.zoom_fit()
box = view.box()
height = int(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)
