# klayout -zz -r layout/int1_gds.py -rd src=build/layout/int1_magic.gds -rd dst=build/layout/int1.gds
# Magic writes an rppd without its EXTBlock (111/0); the mark is added here over each
# resistor body (PolyRes, 128/0) and its contact heads.
import pya

layout = pya.Layout()
layout.read(src)
top = layout.top_cell()
polyres = pya.Region(top.begin_shapes_rec(layout.find_layer(128, 0)))
poly = pya.Region(top.begin_shapes_rec(layout.find_layer(5, 0)))
resistors = (polyres + poly.interacting(polyres)).merged()
top.shapes(layout.layer(111, 0)).insert(resistors.extents().sized(250))
layout.write(dst)
