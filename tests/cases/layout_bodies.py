# Resistor bodies of the device cells

import pya

# print the PolyRes box of each rppd cell of the device GDS in um
layout = pya.Layout()
layout.read(gds)
body = layout.find_layer(128, 0)
if body is None:
    raise RuntimeError(f"{gds} has no PolyRes layer 128/0")
found = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    box = pya.Region(cell.begin_shapes_rec(body)).bbox().to_dtype(layout.dbu)
    print(f"{cell.name} {box.width():.3f} {box.height():.3f}")
    found += 1
if found == 0:
    raise RuntimeError(f"{gds} has no rppd cell")
