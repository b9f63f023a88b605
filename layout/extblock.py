# Magic writes rppd without EXTBlock, so it is added over every resistor poly, grown by 0.18 um as the kit's cell draws it.
# usage: klayout -zz -r layout/extblock.py -rd source=MAGIC.gds -rd gds=OUT.gds
import pya

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
marker = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))
if marker.is_empty():
    raise RuntimeError("no rppd body found")
block = (poly.interacting(marker) + marker).merged().sized(round(0.18 / layout.dbu)).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(gds)
print(f"extblock: {block.count()} shapes over {marker.count()} resistors")
