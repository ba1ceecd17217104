# Driver core device cells

import pya

# Draw each kit device once, as a static cell named for its use. Magic
# places these cells, so the names must be plain: no '$' from PCell variants.


def size(name):
    # read one resistor size in um from the sizes step
    text = globals().get(name)
    if text is None:
        raise RuntimeError(f"devices.py needs -rd {name}=UM, which layout/sizes.tcl prints")
    try:
        value = float(text)
    except ValueError as error:
        raise RuntimeError(f"devices.py: {name} must be a number of um, got '{text}'") from error
    if value <= 0:
        raise RuntimeError(f"devices.py: {name} must be a positive number of um, got '{text}'")
    return value


def um(value):
    # format for the PCell, on the 5 nm grid
    return f"{round(value / 0.005) * 0.005:.3f}u"


cell_name = globals().get("cell", "driver_core")
output = globals().get("output", f"build/gds/{cell_name}_devices.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
if pya.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH")

devices = {
    "npn13G2_nx8": ("npn13G2", {"Nx": 8}),
    "npn13G2_nx10": ("npn13G2", {"Nx": 10}),
    "rppd_degeneration": ("rppd", {
        "w": um(size("degeneration_w")), "l": um(size("degeneration_l")), "b": "0"}),
    "rppd_load": ("rppd", {
        "w": um(size("load_w")), "l": um(size("load_l")), "b": "0"}),
}

# instantiate and freeze each PCell
top = layout.create_cell(f"{cell_name}_devices")
x = 0.0
for name, (pcell, params) in devices.items():
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise RuntimeError(f"the kit has no PCell {pcell}")
    index = layout.convert_cell_to_static(variant.cell_index())
    static = layout.cell(index)
    static.name = name
    top.insert(pya.DCellInstArray(index, pya.DTrans(x, 0)))
    x += static.dbbox().width() + 10.0
    print(f"devices: {name} {pcell} {params} {static.dbbox()}")

# drop the library proxies
for index in [c.cell_index() for c in layout.each_cell() if c.is_proxy()]:
    layout.delete_cell(index)
layout.write(output)
print(f"devices: wrote {output}")
