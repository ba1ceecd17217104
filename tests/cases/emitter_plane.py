# Ground plane of the core

import pya

# print the box of the widest Metal3 shape in um
layout = pya.Layout()
layout.read(gds)
top = layout.cell(cell)
if top is None:
    raise RuntimeError(f"{gds} has no cell {cell}")
metal3 = pya.Region(top.begin_shapes_rec(layout.layer(30, 0))).merged()
if metal3.is_empty():
    raise RuntimeError(f"{gds} has no Metal3 30/0 in {cell}")
widest = max((polygon.bbox() for polygon in metal3.each()), key=lambda box: box.width())
box = widest.to_dtype(layout.dbu)
print(f"plane = {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
