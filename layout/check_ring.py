# Substrate ring check

import os
import sys
import traceback

import pya

# SG13G2 GDS layers
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
TRANS = (26, 0)
NWELL = (31, 0)

# LU.d1, max. extension of a substrate tie Activ beyond Cont, SG13G2 Layout
# Rules section 7.2.2. Every point of the ring must lie within half of it from
# a Cont, measured inside the ring and on x and y apart, so that no stretch
# along a side is longer than this without Cont. At a corner the outer corner
# point is held to the same reach.
STRETCH_LIMIT_UM = 6.0

# Contacts are grown inside the ring in steps this small, so that their reach
# follows the ring round its corners instead of cutting across its hole.
STEP_UM = 0.1

GDS_HEADER = b"\x00\x06\x00\x02"


class CannotCheck(Exception):
    pass


def say(message):
    # print one line with the check's prefix
    print(f"ring: {message}", flush=True)


def count_of(number, noun):
    # pair a number with its noun, plural when needed
    return f"{number} {noun}{'' if number == 1 else 's'}"


def um(value, layout):
    # convert database units to um
    return value * layout.dbu


def where(box, layout):
    # format box corners in um
    return (f"({um(box.left, layout):.2f}, {um(box.bottom, layout):.2f})"
            f"-({um(box.right, layout):.2f}, {um(box.top, layout):.2f})")


def read_layout(path, cell_name):
    # check the file before KLayout guesses its format
    if not path:
        raise CannotCheck("no GDS given; run with -rd gds=FILE")
    if not cell_name:
        raise CannotCheck("no cell given; run with -rd cell=NAME")
    if not os.path.isfile(path):
        raise CannotCheck(f"{path}: GDS file not found")
    with open(path, "rb") as handle:
        header = handle.read(4)
    if header != GDS_HEADER:
        raise CannotCheck(f"{path}: not a GDS file (no GDS header record)")

    # read the stream
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotCheck(f"{path}: cannot read GDS: {error}") from error

    # find the cell
    if not layout.has_cell(cell_name):
        names = sorted(cell.name for cell in layout.each_cell())
        raise CannotCheck(f"{path}: no cell {cell_name} (cells: {', '.join(names) or 'none'})")
    return layout, layout.cell(cell_name)


def region(layout, top, layer, skip=()):
    # flatten one layer, leaving out the skipped cells
    index = layout.find_layer(pya.LayerInfo(*layer))
    if index is None:
        return pya.Region()
    shapes = top.begin_shapes_rec(index)
    if skip:
        shapes.unselect_cells(list(skip))
    return pya.Region(shapes)


def device_cells(layout, top):
    # find the cells below the top that hold a TRANS shape
    index = layout.find_layer(pya.LayerInfo(*TRANS))
    if index is None:
        return []
    cells = []
    for child in top.called_cells():
        if not layout.cell(child).begin_shapes_rec(index).at_end():
            cells.append(child)
    return cells


def hole_region(polygon):
    # fill each hole of a polygon
    holes = pya.Region()
    for number in range(polygon.holes()):
        holes.insert(pya.Polygon([point for point in polygon.each_point_hole(number)]))
    return holes


def uncovered_stretches(ring, contacts, layout):
    # grow the contacts inside the ring by half the limit
    step = round(STEP_UM / layout.dbu)
    reach = round(STRETCH_LIMIT_UM / 2.0 / layout.dbu)
    covered = contacts.dup()
    grown = 0
    while grown < reach:
        size = min(step, reach - grown)
        covered = (covered.sized(size) & ring).merged()
        grown += size
    return (ring - covered).merged()


def check_ring(ring, index, layout, contacts, metal1, trans):
    # check one closed loop of tie Activ around the array
    findings = []
    box = ring.bbox()
    holes = ring.holes()
    say(f"ring {index}: {where(box, layout)}, {count_of(holes, 'hole')}")
    if holes != 1:
        findings.append(f"ring {index} at {where(box, layout)} has {holes} holes; "
                        f"a ring is one closed loop with exactly one hole")

    # find npn13G2 outside the hole
    holes_region = hole_region(ring)
    outside = trans.not_inside(holes_region)
    for shape in outside.each():
        findings.append(f"npn13G2 (TRANS) at {where(shape.bbox(), layout)} "
                        f"outside the hole of ring {index}")

    # find stretches without Cont
    ring_region = pya.Region(ring)
    ring_contacts = (contacts & ring_region).merged()
    say(f"ring {index}: {ring_contacts.count()} Cont pieces on the ring")
    if ring_contacts.is_empty():
        findings.append(f"ring {index} at {where(box, layout)} has no Cont")
    else:
        for piece in uncovered_stretches(ring_region, ring_contacts, layout).each():
            findings.append(f"ring {index}: Activ more than {STRETCH_LIMIT_UM / 2:.2f} um "
                            f"from any Cont around {where(piece.bbox(), layout)}, a stretch "
                            f"without Cont longer than {STRETCH_LIMIT_UM:.2f} um (LU.d1)")

    # find Cont without Metal1
    bare = (ring_contacts - metal1).merged()
    if not bare.is_empty():
        findings.append(f"ring {index}: Cont without Metal1 in {count_of(bare.count(), 'place')} "
                        f"within {where(bare.bbox(), layout)}")
    return findings


def missing_reason(plus, tie, loops, nwell, trans, layout):
    # name the nearest miss
    if plus.is_empty():
        return "no Activ in pSD outside the device cells"
    for loop in plus.each():
        if loop.holes() == 0 or trans.inside(hole_region(loop)).is_empty():
            continue
        if not (pya.Region(loop) & nwell).is_empty():
            return (f"the p+ ring at {where(loop.bbox(), layout)} lies in NWell, "
                    f"so it ties no substrate")
    if not loops:
        return f"the substrate tie at {where(tie.bbox(), layout)} is open, no piece of it is a closed loop"
    return "no closed loop of substrate tie holds one"


def check(layout, top):
    # collect the layers, the ring's Activ from outside the device cells
    devices = device_cells(layout, top)
    trans = region(layout, top, TRANS).merged()
    activ = region(layout, top, ACTIV, skip=devices)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL).merged()
    contacts = region(layout, top, CONT)
    metal1 = region(layout, top, METAL1).merged()
    say(f"cell {top.name}: {count_of(trans.count(), 'TRANS shape')} (npn13G2), "
        f"{count_of(len(devices), 'device cell')} left out of the ring search")
    if trans.is_empty():
        raise CannotCheck(f"cell {top.name} has no TRANS shape (npn13G2); "
                          f"the ring has nothing to enclose")

    # find closed loops of p+ Activ outside NWell
    plus = (activ & psd).merged()
    tie = (plus - nwell).merged()
    loops = [polygon for polygon in tie.each() if polygon.holes() > 0]
    counts = [trans.inside(hole_region(loop)).count() for loop in loops]
    say(f"substrate tie: {count_of(tie.count(), 'piece')}, {len(loops)} closed")
    if max(counts, default=0) == 0:
        reason = missing_reason(plus, tie, loops, nwell, trans, layout)
        return [f"no substrate ring around the npn13G2 of {top.name}: {reason}"]

    # The ring is the loop that holds the most npn13G2. Loops that tie hold
    # the same devices, as nested rings do, and each of them is checked.
    most = max(counts)
    rings = [loop for loop, count in zip(loops, counts) if count == most]
    say(f"{count_of(len(rings), 'ring')} checked, "
        f"{most} of {trans.count()} TRANS shapes inside")
    findings = []
    for index, ring in enumerate(rings, 1):
        findings.extend(check_ring(ring, index, layout, contacts, metal1, trans))
    return findings


def main():
    # read the arguments given with -rd
    path = globals().get("gds", "")
    cell_name = globals().get("cell", "")
    say(f"checking cell {cell_name or '?'} in {path or '?'}")
    try:
        layout, top = read_layout(path, cell_name)
        findings = check(layout, top)
    except CannotCheck as error:
        findings = [str(error)]
    except Exception:
        findings = ["check crashed: " + traceback.format_exc().strip().replace("\n", " | ")]

    # print one line a finding, then the verdict
    for finding in findings:
        say(f"finding: {finding}")
    if findings:
        say(f"FAIL ({count_of(len(findings), 'finding')})")
        sys.exit(1)
    say("pass")


main()
