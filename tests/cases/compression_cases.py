# Compression test cases

# The compression_*_steps.txt tables and the duplicate and misnumbered
# devices files hold no comments, so this script is their record. They are
# committed, and you regenerate them by hand with
# python3 tests/cases/compression_cases.py.
# compression_driver_*.txt are the files of one p1db bench run of the driver
# at typical, copied as they were.
import os
out = os.path.dirname(os.path.abspath(__file__))

# constant peaks of devices 2..15
const = {2: 0.60, 3: 0.61, 4: 1.00, 5: 0.62, 6: 0.63, 7: 0, 8: 0, 9: 1.02,
         10: 0.55, 11: 0.85, 12: 0.80, 13: 0.81, 14: 0.82, 15: 1.03}

def fmt(x):
    s = "%.6g" % x
    return s

# step: (level, drive, compression, idd, vce1)
def table(steps, gain=12.0, pout_moved=0.002, idd_moved=0.003, edits=None):
    lines = ["steps"]
    edits = edits or {}
    for k, (level, drive, comp, idd, vce1) in enumerate(steps, 1):
        pout = round(drive + gain - comp, 6)
        e = edits.get(k, {})
        vce = dict(const)
        vce[1] = vce1
        vce.update(e.get("vce", {}))
        pm = e.get("pout_moved", pout_moved if k > 1 else 0.0)
        im = e.get("idd_moved", idd_moved if k > 1 else 0.0)
        pairs = [("step", str(k)), ("level", fmt(level)), ("drive_dbm", fmt(drive)),
                 ("pout_dbm", fmt(pout)), ("settling_pout_dbm", fmt(round(pout - pm, 6))),
                 ("idd_ma", fmt(idd)), ("settling_idd_ma", fmt(round(idd - im, 6)))]
        pairs += [("vce_%d" % d, fmt(vce[d])) for d in range(1, 16)]
        lines.append(" ".join("%s %s" % p for p in pairs))
    return "\n".join(lines) + "\n"

coarse = [(-20, -32, 0.0, 15.0, 1.00), (0, -12, 0.1, 16.0, 1.04), (3, -9, 0.3, 17.0, 1.06),
          (6, -6, 0.6, 19.0, 1.08), (9, -3, 1.5, 23.0, 1.20)]
lower = coarse + [(6.90, -5.10, 0.99, 21.0, 1.10), (6.99, -5.01, 1.03, 21.4, 1.14)]
upper = coarse + [(6.90, -5.10, 0.97, 21.0, 1.10), (6.99, -5.01, 1.01, 21.4, 1.14)]
falling = [(-20, -32, 0.0, 15.0, 1.00), (0, -12, 1.5, 24.0, 1.20), (-3, -15, 0.8, 18.0, 1.06),
           (-1.55, -13.55, 0.99, 20.0, 1.10), (-1.46, -13.46, 1.03, 20.4, 1.14)]
uncompressed = coarse[:4] + [(9, -3, 0.95, 23.0, 1.20)]
wide = coarse + [(6.90, -5.10, 0.99, 21.0, 1.10), (7.02, -4.98, 1.03, 21.4, 1.14)]
edge = coarse + [(6.90, -5.10, 0.99, 21.0, 1.10), (7.00, -5.00, 1.03, 21.4, 1.14)]

files = {}
files["lower"] = table(lower)
files["upper"] = table(upper)
files["falling"] = table(falling)
files["uncompressed"] = table(uncompressed)
files["wide"] = table(wide)
files["edge"] = table(edge)
# greatest peak on device 1, then on device 15
files["first"] = table(lower, edits={6: {"vce": {1: 1.12, 15: 1.10}}, 7: {"vce": {1: 1.16, 15: 1.14}}})
files["last"] = table(lower, edits={6: {"vce": {1: 1.10, 15: 1.12}}, 7: {"vce": {1: 1.14, 15: 1.16}}})
# device 9 just past 1.5 V at the point
files["limit"] = table(lower, edits={6: {"vce": {9: 1.5000}}, 7: {"vce": {9: 1.5004}}})
# settling
files["unsettled_pout"] = table(lower, edits={7: {"pout_moved": 0.011}})
files["settled_pout"] = table(lower, edits={7: {"pout_moved": 0.009}})
files["unsettled_idd"] = table(lower, edits={6: {"idd_moved": 0.011}})
files["unsettled_reference"] = table(lower, edits={1: {"pout_moved": 0.011}})
files["loose"] = table(lower, edits={5: {"pout_moved": 0.05, "idd_moved": 0.05}})

base = files["lower"].splitlines()
# steps 6 and 7 swapped
order = base[:6] + [base[7], base[6]]
files["order"] = "\n".join(order) + "\n"
# no vce_3 on step 4
l = base[:]
l[4] = l[4].replace(" vce_3 0.61", "")
files["no_vce3"] = "\n".join(l) + "\n"
# an extra vce_16 on step 2
l = base[:]
l[2] = l[2] + " vce_16 0.5"
files["vce16"] = "\n".join(l) + "\n"
# a letter l in the idd of step 6
l = base[:]
assert " idd_ma 21 " in l[6]
l[6] = l[6].replace(" idd_ma 21 ", " idd_ma 2l.0 ")
files["garbled"] = "\n".join(l) + "\n"
files["empty"] = ""

for name, text in files.items():
    with open(os.path.join(out, "compression_%s_steps.txt" % name), "w") as f:
        f.write(text)

# a duplicate instance on line 4
dev = open(os.path.join(out, "compression_driver_devices.txt")).read().splitlines()
dev[3] = "npn 4 xcore.XQ2_p"
with open(os.path.join(out, "compression_duplicate_devices.txt"), "w") as f:
    f.write("\n".join(dev) + "\n")

# a third device line numbered 4
dev = open(os.path.join(out, "compression_driver_devices.txt")).read().splitlines()
dev[2] = "npn 4 xcore.XQ1_p2"
with open(os.path.join(out, "compression_misnumbered_devices.txt"), "w") as f:
    f.write("\n".join(dev) + "\n")
