# Draw a GDS into a small PNG, drawing layers only.
# klayout -zz -r tools/layout_png.py -rd gds=build/gds/CELL.gds -rd png=doc/layout/CELL.png
import pya

WIDTH = 1200

# colour and stipple of each layer drawn; implants, markers and labels would hide the devices
LAYERS = [
    (64, 20, 0xd8d8d8, 0),   # nwell
    (65, 20, 0x2e9e2e, 0),   # diff
    (65, 44, 0x1f6f1f, 0),   # tap
    (66, 20, 0xd02020, 0),   # poly
    (67, 20, 0x8080ff, 5),   # li
    (68, 20, 0x2040c0, 5),   # met1
    (69, 20, 0xc020c0, 9),   # met2
    (70, 20, 0x00a0a0, 13),  # met3
    (89, 44, 0x806000, 2),   # capm
    (71, 20, 0xe08000, 9),   # met4
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour, stipple in LAYERS:
    props = pya.LayerProperties()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = 0xff000000 | colour
    props.frame_color = 0xff000000 | colour
    props.dither_pattern = stipple
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = max(200, int(WIDTH * box.height() / box.width()))
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, pya.DBox(), False)
