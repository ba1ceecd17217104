# Cut count in a box

import pya

# count the cuts of one layer that lie wholly inside a box in um
layout = pya.Layout()
layout.read(gds)
top = layout.cell(cell)
if top is None:
    raise RuntimeError(f"{gds} has no cell {cell}")
number, datatype = (int(part) for part in layer.split("/"))
cuts = pya.Region(top.begin_shapes_rec(layout.layer(number, datatype)))
x1, y1, x2, y2 = (float(part) for part in box.split(","))
window = pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
print(f"cuts = {cuts.inside(window).count()}")
