# Driver device cells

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

# pick the devices of the cell
# The mirrors are drawn in units of two fingers, and every npn13G2 of the
# bias cell has one emitter.
if cell_name == "driver_core":
    devices = {
        "npn13G2_nx8": ("npn13G2", {"Nx": 8}),
        "npn13G2_nx10": ("npn13G2", {"Nx": 10}),
        "rppd_degeneration": ("rppd", {
            "w": um(size("degeneration_w")), "l": um(size("degeneration_l")), "b": "0"}),
        "rppd_load": ("rppd", {
            "w": um(size("load_w")), "l": um(size("load_l")), "b": "0"}),
    }
elif cell_name == "driver_bias":
    devices = {
        "npn13G2_nx1": ("npn13G2", {"Nx": 1}),
        "nmos_unit": ("nmos", {
            "w": um(2 * size("nmos_w")), "l": um(size("nmos_l")), "ng": 2}),
        "pmos_unit": ("pmos", {
            "w": um(2 * size("pmos_w")), "l": um(size("pmos_l")), "ng": 2}),
        "rppd_nmos_cascode": ("rppd", {
            "w": um(size("mirror_resistor_w")), "l": um(size("nmos_resistor_l")), "b": "0"}),
        "rppd_pmos_cascode": ("rppd", {
            "w": um(size("mirror_resistor_w")), "l": um(size("pmos_resistor_l")), "b": "0"}),
        "rppd_replica": ("rppd", {
            "w": um(size("replica_w")), "l": um(size("replica_l")), "b": "0"}),
        "rppd_vcas": ("rppd", {
            "w": um(size("vcas_w")), "l": um(size("vcas_l")), "b": "0"}),
        "rppd_vcas_pull": ("rppd", {
            "w": um(size("vcas_pull_w")), "l": um(size("vcas_pull_l")), "b": "0"}),
        "cmim_unit": ("cmim", {"w": um(size("cap_w")), "l": um(size("cap_l"))}),
    }
else:
    raise RuntimeError(f"devices.py: cell must be driver_core or driver_bias, got '{cell_name}'")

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
