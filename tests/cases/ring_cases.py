# Substrate ring test layouts

import os

import pya

# SG13G2 GDS layers
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
TRANS = (26, 0)
NWELL = (31, 0)

# ring hole, ring width and Cont in um
WIDTH = 40.0
HEIGHT = 16.0
RING = 1.2
CONTACT = 0.16
CONTACT_PITCH = 0.34
GRID = 0.005

# device origins in um
DEVICES = [(8.0, 5.0), (18.0, 5.0), (28.0, 5.0)]


def full_runs(width, height):
    # contact runs, each from the low edge of its first Cont to the high edge
    # of its last, along the middle of each side
    return {
        "bottom": [(-0.68, width + 0.68)],
        "top": [(-0.68, width + 0.68)],
        "left": [(-0.34, height + 0.34)],
        "right": [(-0.34, height + 0.34)],
    }


def snap(value):
    # round to the 5 nm grid
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    # paint one rectangle in um
    cell.shapes(cell.layout().layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))


def device_cell(layout):
    # TRANS with the device's own p+ loop and no Cont, as the npn13G2 PCell has
    cell = layout.create_cell("npn")
    box(cell, TRANS, 0.0, 0.0, 2.0, 6.0)
    loop = pya.DPolygon(pya.DBox(-1.0, -1.0, 3.0, 7.0))
    loop.insert_hole(pya.DBox(-0.5, -0.5, 2.5, 6.5))
    for layer in (ACTIV, PSD):
        cell.shapes(layout.layer(*layer)).insert(loop)
    return cell


def contact_run(cell, side, low, high, width, height, origin):
    # spread Cont evenly from low to high, at least one pitch apart
    count = int((high - low - CONTACT) / CONTACT_PITCH) + 1
    pitch = (high - low - CONTACT) / (count - 1) if count > 1 else 0.0
    middle = {"bottom": -RING / 2, "top": height + RING / 2,
              "left": -RING / 2, "right": width + RING / 2}[side]
    x0, y0 = origin
    for number in range(count):
        start = low + snap(number * pitch) if number < count - 1 else high - CONTACT
        if side in ("bottom", "top"):
            box(cell, CONT, x0 + start, y0 + middle - CONTACT / 2,
                x0 + start + CONTACT, y0 + middle + CONTACT / 2)
        else:
            box(cell, CONT, x0 + middle - CONTACT / 2, y0 + start,
                x0 + middle + CONTACT / 2, y0 + start + CONTACT)


def ring(cell, runs=None, gap=None, bare=(), nwell=False,
         origin=(0.0, 0.0), width=WIDTH, height=HEIGHT):
    # four sides of Activ, pSD and Metal1, the top side cut by the gap
    x0, y0 = origin
    sides = {
        "bottom": (-RING, -RING, width + RING, 0.0),
        "top": (-RING, height, width + RING, height + RING),
        "left": (-RING, 0.0, 0.0, height),
        "right": (width, 0.0, width + RING, height),
    }
    pieces = []
    for side, (x1, y1, x2, y2) in sides.items():
        if side == "top" and gap is not None:
            pieces.append((side, (x1, y1, gap[0], y2)))
            pieces.append((side, (gap[1], y1, x2, y2)))
        else:
            pieces.append((side, (x1, y1, x2, y2)))
    for side, (x1, y1, x2, y2) in pieces:
        box(cell, ACTIV, x0 + x1, y0 + y1, x0 + x2, y0 + y2)
        box(cell, PSD, x0 + x1 - 0.03, y0 + y1 - 0.03, x0 + x2 + 0.03, y0 + y2 + 0.03)
        if side not in bare:
            box(cell, METAL1, x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    # contacts along the middle of each side
    if runs is None:
        runs = full_runs(width, height)
    for side, side_runs in runs.items():
        for low, high in side_runs:
            if gap is not None and side == "top":
                parts = ((low, gap[0] - 0.3), (gap[1] + 0.3, high))
            else:
                parts = ((low, high),)
            for part_low, part_high in parts:
                contact_run(cell, side, part_low, part_high, width, height, origin)

    # NWell over the whole ring
    if nwell:
        band = pya.DPolygon(pya.DBox(x0 - RING - 0.31, y0 - RING - 0.31,
                                     x0 + width + RING + 0.31, y0 + height + RING + 0.31))
        band.insert_hole(pya.DBox(x0 + 0.31, y0 + 0.31, x0 + width - 0.31, y0 + height - 0.31))
        cell.shapes(cell.layout().layer(*NWELL)).insert(band)


def write(folder, name, draw, devices=DEVICES):
    # one layout with top cell 'array'
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("array")
    device = device_cell(layout)
    for x, y in devices:
        top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))
    draw(top)
    path = os.path.join(folder, name)
    layout.write(path)
    print(f"ring_cases: wrote {path}", flush=True)
    return path


folder = globals().get("output", "build/test/ring")
os.makedirs(folder, exist_ok=True)

# a ring that passes
good = write(folder, "ring_pass.gds", lambda top: ring(top))

# a 2 um gap across the top side
write(folder, "ring_gap.gds", lambda top: ring(top, gap=(20.0, 22.0)))

# contacts stop for 6.1 um and for 5.9 um on the bottom side
for name, resume in (("ring_side_over.gds", 16.1), ("ring_side_under.gds", 15.9)):
    runs = dict(full_runs(WIDTH, HEIGHT), bottom=[(-0.68, 10.0), (resume, WIDTH + 0.68)])
    write(folder, name, lambda top, runs=runs: ring(top, runs=runs))

# no contact in the lower left corner, its far corner 3.1 um and 2.9 um from Cont
for name, start in (("ring_corner_over.gds", 1.9), ("ring_corner_under.gds", 1.7)):
    runs = dict(full_runs(WIDTH, HEIGHT), bottom=[(start, WIDTH + 0.68)],
                left=[(start, HEIGHT + 0.34)])
    write(folder, name, lambda top, runs=runs: ring(top, runs=runs))

# a fourth device right of the ring
write(folder, "ring_device_outside.gds", lambda top: ring(top),
      devices=DEVICES + [(WIDTH + 4.0, 5.0)])

# a ring with no Cont
write(folder, "ring_no_cont.gds", lambda top: ring(top, runs={}))

# two rings, the one with more devices on the left and then on the right
write(folder, "ring_more_left.gds",
      lambda top: (ring(top), ring(top, origin=(50.0, 0.0), width=10.0)),
      devices=[(8.0, 5.0), (18.0, 5.0), (54.0, 5.0)])
write(folder, "ring_more_right.gds",
      lambda top: (ring(top), ring(top, origin=(-20.0, 0.0), width=10.0)),
      devices=[(-16.0, 5.0), (18.0, 5.0), (28.0, 5.0)])

# the ring drawn in NWell
write(folder, "ring_nwell.gds", lambda top: ring(top, nwell=True))

# devices and no ring
write(folder, "ring_none.gds", lambda top: None)


# a bar with contacts across the ring, between the second and third device
def bridged(top):
    ring(top)
    box(top, ACTIV, 23.4, 0.0, 24.6, HEIGHT)
    box(top, PSD, 23.37, 0.0, 24.63, HEIGHT)
    box(top, METAL1, 23.4, 0.0, 24.6, HEIGHT)
    for number in range(int((HEIGHT - 0.6) / CONTACT_PITCH)):
        y = 0.3 + number * CONTACT_PITCH
        box(top, CONT, 23.92, y, 24.08, y + CONTACT)


write(folder, "ring_two_holes.gds", bridged)

# no Metal1 on the right side
write(folder, "ring_bare_contacts.gds", lambda top: ring(top, bare=("right",)))

# a ring with no device in it
write(folder, "ring_no_trans.gds", lambda top: ring(top), devices=[])

# a GDS cut short after its first records
with open(good, "rb") as handle:
    head = handle.read(120)
with open(os.path.join(folder, "ring_truncated.gds"), "wb") as handle:
    handle.write(head)
print(f"ring_cases: wrote {os.path.join(folder, 'ring_truncated.gds')}", flush=True)

# a text file named like a GDS
with open(os.path.join(folder, "ring_not_gds.gds"), "w") as handle:
    handle.write("driver_core ring layout\n")
print(f"ring_cases: wrote {os.path.join(folder, 'ring_not_gds.gds')}", flush=True)
