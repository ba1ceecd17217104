# Writes antenna_cases.gds, the test layouts of the antenna check (tests/antenna.test)

import os

import pya

# Run with KLAYOUT_PATH set to the kit's libs.tech/klayout, so that the kit's
# PCell library SG13_dev is loaded, and with -rd output=FOLDER.

# SG13G2 GDS layers
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)

# The device is the kit's minimum sg13_lv_nmos, W = 0.15 um and L = 0.13 um,
# whose gate poly crosses Activ from (0.370, -0.105) to (0.500, 0.405).
# Its gate area, GatPoly over Activ, is 0.0195 um2.
DEVICE = {"w": "0.15u", "l": "0.13u", "ng": 1}
GATE_AREA_DBU2 = 130 * 150

# Above the device the gate poly goes on to a pad with one Cont, and a
# Metal1 strip 0.195 um wide starts over the Cont and runs upwards. Nothing
# else is on the net: no diffusion, no other layer. The strip is the net's
# only Metal1, so its length sets the ratio of Metal1 area to gate area, the
# ratio of rule Ant.b: 0.1 um of strip a unit of ratio.
STRIP_WIDTH_DBU = 195
STRIP_X_DBU = 338
STRIP_Y_DBU = 620

# cell name and ratio of Metal1 area to gate area
# The kit's deck flags a net of gate poly and Metal1 alone under Ant.b_Metal1
# from a ratio of 200 on: 200.00 fails and 199.99 passes. It tests the ratio
# with >= against the rule's 200, and repeats the marker under Ant.b_Metal2
# to Ant.b_TopMetal2, whose cumulative sums include Metal1.
CASES = {
    # a long run, 40 um, which must fail
    "long": 400.0,
    # a short run, 1 um, which must pass
    "short": 10.0,
    # the run at the deck's limit, 20 um, which fails
    "at_limit": 200.0,
    # a run 1 nm shorter, which passes
    "under_limit": 199.99,
}


def box(cell, layer, x1, y1, x2, y2):
    # paint one rectangle in database units
    cell.shapes(cell.layout().layer(*layer)).insert(pya.Box(x1, y1, x2, y2))


def device_cell(layout):
    # the kit's PCell, frozen into a static cell with a plain name
    if pya.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH")
    variant = layout.create_cell("nmos", "SG13_dev", DEVICE)
    if variant is None:
        raise RuntimeError("the kit has no PCell nmos")
    index = layout.convert_cell_to_static(variant.cell_index())
    cell = layout.cell(index)
    cell.name = "sg13_lv_nmos"
    gate = (pya.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
            & pya.Region(cell.begin_shapes_rec(layout.layer(1, 0))))
    if gate.area() != GATE_AREA_DBU2:
        raise RuntimeError(f"the device's gate area is {gate.area()} dbu2, "
                           f"not {GATE_AREA_DBU2}: the kit's PCell has changed")
    return cell


def case(layout, device, name, ratio):
    # the device with its gate poly reached by one Metal1 strip
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    box(top, GATPOLY, 370, 405, 500, 620)
    box(top, GATPOLY, 285, 600, 585, 900)
    box(top, CONT, 355, 670, 515, 830)
    length = round(ratio * GATE_AREA_DBU2 / STRIP_WIDTH_DBU)
    box(top, METAL1, STRIP_X_DBU, STRIP_Y_DBU, STRIP_X_DBU + STRIP_WIDTH_DBU, STRIP_Y_DBU + length)
    print(f"antenna_cases: {name}: Metal1 strip {length / 1000:.3f} um, "
          f"ratio {STRIP_WIDTH_DBU * length / GATE_AREA_DBU2:.2f}", flush=True)


folder = globals().get("output", "build/test/antenna")
os.makedirs(folder, exist_ok=True)
layout = pya.Layout()
layout.dbu = 0.001
device = device_cell(layout)
for name, ratio in CASES.items():
    case(layout, device, name, ratio)

# the long run one level down, turned by 90 degrees and moved by (10, 20) um,
# so that its markers lie in a cell below the checked one
nested = layout.create_cell("nested")
nested.insert(pya.CellInstArray(layout.cell("long").cell_index(),
                                pya.Trans(pya.Trans.R90, pya.Vector(10000, 20000))))
print("antenna_cases: nested: long turned by 90 degrees at (10, 20)", flush=True)

# drop the library proxies
for index in [cell.cell_index() for cell in layout.each_cell() if cell.is_proxy()]:
    layout.delete_cell(index)
path = os.path.join(folder, "antenna_cases.gds")
layout.write(path)
print(f"antenna_cases: wrote {path}", flush=True)
