# Driver core device cells

import csv
import pya

# Draw each kit device once, as a static cell named for its use. Magic
# places these cells, so the names must be plain: no '$' from PCell variants.

SEGMENTS_PER_HALF = 4
LOAD_LENGTH_UM = 6.1
DEGENERATION_LENGTH_UM = 0.5


def read_widths(path):
    # skip comments, keep rows by name
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    rows = {row["name"]: row for row in csv.DictReader(lines)}
    if not rows:
        raise RuntimeError(f"{path}: no rows")
    return rows


def width(rows, name):
    # read one width in um
    try:
        return float(rows[name]["width_um"])
    except (KeyError, ValueError) as error:
        raise RuntimeError(f"widths table has no usable width for {name}") from error


def um(value):
    # format for the PCell, on the 5 nm grid
    return f"{round(value / 0.005) * 0.005:.3f}u"


cell_name = globals().get("cell", "driver_core")
output = globals().get("output", f"build/gds/{cell_name}_devices.gds")
rows = read_widths("layout/widths.csv")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
if pya.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH")

devices = {
    "npn13G2_nx8": ("npn13G2", {"Nx": 8}),
    "npn13G2_nx10": ("npn13G2", {"Nx": 10}),
    "rppd_degeneration": ("rppd", {
        "w": um(width(rows, "degeneration_body") / SEGMENTS_PER_HALF),
        "l": um(DEGENERATION_LENGTH_UM), "b": "0"}),
    "rppd_load": ("rppd", {
        "w": um(width(rows, "load_body")), "l": um(LOAD_LENGTH_UM), "b": "0"}),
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
