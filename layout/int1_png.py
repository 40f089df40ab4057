# klayout -zz -r layout/int1_png.py -rd gds=build/layout/int1.gds -rd png=doc/int1_layout.png
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
colors = {
    (1, 0): 0x30c030,    # Activ
    (5, 0): 0xd03030,    # GatPoly
    (8, 0): 0x3050ff,    # Metal1
    (10, 0): 0xd0a000,   # Metal2
    (30, 0): 0x20a0a0,   # Metal3
    (50, 0): 0xa040c0,   # Metal4
    (67, 0): 0x808080,   # Metal5
    (36, 0): 0xff8000,   # MIM
    (126, 0): 0x604020,  # TopMetal1
    (134, 0): 0x00b0f0,  # TopMetal2
    (31, 0): 0xe0e0a0,   # NWell
}
layout = view.cellview(0).layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    props = pya.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    color = colors.get((info.layer, info.datatype))
    if color is None:
        continue
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = 5 if info.layer in (31, 126, 67, 134) else 1
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1600, 700)
