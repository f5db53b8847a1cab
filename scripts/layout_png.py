# Picture of a built layout. Run as:
# klayout -zz -rd gds=build/layout/comparator.gds -rd png=doc/comparator_layout.png -r scripts/layout_png.py
import pya

# layer, datatype, colour, fill pattern
LAYERS = [
    (64, 20, 0xd0d0a0, 1),   # nwell
    (65, 20, 0x40a040, 0),   # diffusion
    (65, 44, 0x207020, 0),   # tap
    (66, 20, 0xd03030, 0),   # poly
    (67, 20, 0x8060c0, 2),   # li
    (68, 20, 0x4080e0, 2),   # metal1
    (69, 20, 0xe08020, 2),   # metal2
    (70, 20, 0x30b0b0, 3),   # metal3
    (71, 20, 0xc040c0, 3),   # metal4
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-font", "1")
view.set_config("default-text-size", "0.6")
view.load_layout(gds, 0)
view.max_hier()
for layer, datatype, colour, pattern in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = "%d/%d@1" % (layer, datatype)
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image(png, 900, 900)
