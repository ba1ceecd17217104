# Antenna check

# Runs the kit's KLayout antenna deck on one cell of a GDS file and reads the
# report database that the deck writes:
#
#   python3 layout/check_antenna.py GDS CELL [--run-dir DIR] [--deck FILE]
#
# It prints one line a violated rule, with its count of markers and their
# place, then a last line, and exits 0 on a pass, 1 on any violation and 2
# when it cannot check: a missing or unreadable GDS, an absent cell, a
# missing deck or klayout, a deck that fails, or a report that is missing or
# cannot be parsed.
#
# The deck is $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/
# antenna.drc, used where it lies. The kit's run_drc.py --antenna_only runs
# the same deck with the same klayout -b -r call, but exits 1 both on a
# violation and on a failed run, and needs the klayout Python module. Run
# directly, klayout's exit status tells a failed run alone, and the report
# tells the violations. The deck takes its ratios from the kit's
# sg13g2_tech_mod.json and sg13g2_tech_default.json, as under run_drc.py.
#
# The report, the deck's log and klayout's output go into the run folder,
# build/antenna/GDSNAME_CELL under the repository unless --run-dir is given.
# The old report is removed before the run, so that only a report written by
# this run can pass.
#
# Rules that a net of gate poly, Cont and Metal1 alone can break, as found
# with the minimum sg13_lv_nmos of tests/cases/antenna/antenna_cases.py and
# the kit's deck on this machine:
#   Ant.b_Metal1  Metal1 area over gate area, no protection diode on the net:
#                 flagged from 200 on (200.00 fails, 199.99 passes), and
#                 the same marker again under Ant.b_Metal2 to Ant.b_TopMetal2,
#                 whose cumulative sums include Metal1
#   Ant.a         GatPoly over field over gate area: flagged above 200
#                 (200.01 fails, 200.00 passes)
#   Ant.c         Cont area over gate area: flagged above 20 (20.01 fails,
#                 20.00 passes)

import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import traceback
import xml.etree.ElementTree as ElementTree

USAGE = "usage: check_antenna.py GDS CELL [--run-dir DIR] [--deck FILE]"

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK_IN_KIT = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                           "rule_decks", "antenna.drc")

# GDS stream records
GDS_HEADER = b"\x00\x06\x00\x02"
GDS_ENDLIB = 0x04
GDS_STRNAME = 0x06

# a coordinate pair of a marker's shape in the report, "x,y"
PAIR = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")

# a value that the deck puts on a marker, "[#name] float: number"
PROPERTY = re.compile(r"^\[#(\w+)\]\s*float:\s*(\S+)$")


class CannotCheck(Exception):
    pass


def say(message):
    # print one line with the check's prefix
    print(f"antenna: {message}", flush=True)


def count_of(number, noun):
    # pair a number with its noun, plural when needed
    return f"{number} {noun}{'' if number == 1 else 's'}"


def parse_arguments(argv):
    # GDS and CELL, then the options
    positional = []
    options = {"--run-dir": None, "--deck": None}
    index = 0
    while index < len(argv):
        argument = argv[index]
        if argument in options:
            if index + 1 >= len(argv):
                raise CannotCheck(f"{argument} needs a value; {USAGE}")
            options[argument] = argv[index + 1]
            index += 2
            continue
        if argument.startswith("-"):
            raise CannotCheck(f"unknown option {argument}; {USAGE}")
        positional.append(argument)
        index += 1
    if len(positional) != 2:
        raise CannotCheck(f"takes a GDS and a cell, got {len(positional)} arguments; {USAGE}")
    return positional[0], positional[1], options["--run-dir"], options["--deck"]


def gds_cells(path):
    # walk the GDS records and collect the cell names
    if not os.path.isfile(path):
        raise CannotCheck(f"{path}: GDS file not found")
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise CannotCheck(f"{path}: cannot read GDS: {error.strerror}") from error
    if data[:4] != GDS_HEADER:
        raise CannotCheck(f"{path}: not a GDS file (no GDS header record)")
    names = []
    offset = 0
    while True:
        if offset + 4 > len(data):
            raise CannotCheck(f"{path}: cannot read GDS: the file ends at byte {len(data)} "
                              f"before its ENDLIB record")
        length = int.from_bytes(data[offset:offset + 2], "big")
        kind = data[offset + 2]
        if length < 4:
            raise CannotCheck(f"{path}: cannot read GDS: the record at byte {offset} "
                              f"gives a length of {length}")
        if offset + length > len(data):
            raise CannotCheck(f"{path}: cannot read GDS: the file ends at byte {len(data)} "
                              f"inside the record at byte {offset}")
        if kind == GDS_STRNAME:
            names.append(data[offset + 4:offset + length].rstrip(b"\0").decode("ascii", "replace"))
        if kind == GDS_ENDLIB:
            return names
        offset += length


def find_cell(path, cell):
    # refuse a cell that the file does not hold
    names = gds_cells(path)
    if cell in names:
        return
    listed = sorted(names)
    shown = ", ".join(listed[:12]) or "none"
    if len(listed) > 12:
        shown += f" and {len(listed) - 12} more"
    raise CannotCheck(f"{path}: no cell {cell} (cells: {shown})")


def find_deck(deck):
    # the deck given, or the kit's under PDK_ROOT
    if deck is None:
        deck = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", DECK_IN_KIT)
        if not os.path.isfile(deck):
            raise CannotCheck(f"antenna deck not found: {deck} (set PDK_ROOT to the kit's folder)")
    elif not os.path.isfile(deck):
        raise CannotCheck(f"antenna deck not found: {deck}")
    return os.path.abspath(deck)


def remove(path):
    # remove a file of an earlier run
    try:
        os.remove(path)
    except FileNotFoundError:
        pass
    except OSError as error:
        raise CannotCheck(f"cannot remove the old {path}: {error.strerror}") from error


def run_deck(klayout, deck, gds, cell, folder):
    # run the deck in batch mode, its output into the run folder
    try:
        os.makedirs(folder, exist_ok=True)
    except OSError as error:
        raise CannotCheck(f"cannot make the run folder {folder}: {error.strerror}") from error
    report = os.path.join(folder, "antenna.lyrdb")
    log = os.path.join(folder, "antenna.log")
    output = os.path.join(folder, "klayout.out")
    for path in (report, log, output):
        remove(path)

    # KLayout resolves a relative report path from the GDS's folder, so every
    # path is absolute.
    command = [klayout, "-b", "-r", deck,
               "-rd", f"input={os.path.abspath(gds)}",
               "-rd", f"topcell={cell}",
               "-rd", f"report={report}",
               "-rd", f"log={log}",
               "-rd", "run_mode=deep"]
    say(f"running {shlex.join(command)}")
    start = time.monotonic()
    try:
        with open(output, "w") as handle:
            status = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise CannotCheck(f"cannot run {klayout}: {error.strerror}") from error
    say(f"deck ran in {time.monotonic() - start:.1f} s, its output in {output}")

    # A failed run is one with an exit status or an ERROR line: klayout exits
    # 0 when the report cannot be saved at the end of the run.
    with open(output, errors="replace") as handle:
        errors = [line.strip() for line in handle if line.startswith("ERROR:")]
    if status < 0:
        raise CannotCheck(f"the antenna deck failed, klayout killed by signal {-status} "
                          f"(see {output})")
    if status != 0 or errors:
        first = errors[0] if errors else "no ERROR line"
        raise CannotCheck(f"the antenna deck failed, klayout exit status {status}: {first} "
                          f"(see {output})")
    return report


def text_of(element, tag):
    # the stripped text of a child, or None
    child = element.find(tag)
    if child is None or child.text is None:
        return None
    return child.text.strip()


def category_names(element, prefix=""):
    # the rule names of the report, nested ones as parent.child
    names = []
    for category in element.findall("category"):
        name = text_of(category, "name")
        if not name:
            raise CannotCheck("a category without a name")
        full = prefix + name
        names.append((full, text_of(category, "description") or ""))
        inner = category.find("categories")
        if inner is not None:
            names.extend(category_names(inner, full + "."))
    return names


def unquote(name):
    # the report quotes a category or cell name that is not a plain word
    if len(name) >= 2 and name[0] == name[-1] == "'":
        return name[1:-1].replace("\\'", "'")
    return name


def ratio_key(rule):
    # the marker value that holds the ratio a rule of the deck held
    match = re.fullmatch(r"Ant\.[be]_(Top)?Metal(\d)", rule)
    if match:
        top, number = match.groups()
        if not top and number == "1":
            return "m1_ratio"
        return f"sum_m1_{'tm' if top else 'm'}{number}"
    match = re.fullmatch(r"Ant\.[df]_(Top)?Via(\d)", rule)
    if match:
        top, number = match.groups()
        if not top and number == "1":
            return "sum_v1"
        return f"sum_v1_{'tv' if top else 'v'}{number}"
    return None


def read_report(path, cell):
    # parse the report database into rules and markers
    if not os.path.isfile(path):
        raise CannotCheck(f"the deck wrote no report {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise CannotCheck(f"cannot parse the report {path}: {error}") from error
    if root.tag != "report-database":
        raise CannotCheck(f"cannot parse the report {path}: its root is <{root.tag}>, "
                          f"not <report-database>")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        missing = "<categories>" if categories is None else "<items>"
        raise CannotCheck(f"cannot parse the report {path}: it has no {missing}")
    try:
        rules = category_names(categories)
    except CannotCheck as error:
        raise CannotCheck(f"cannot parse the report {path}: {error}") from error
    if not rules:
        raise CannotCheck(f"the report {path} lists no rules")
    top = text_of(root, "top-cell")
    if top != cell:
        raise CannotCheck(f"the report {path} is of cell {top or '(none)'}, not {cell}")

    # group the markers by rule and cell
    known = dict(rules)
    markers = {}
    for item in items.findall("item"):
        rule = unquote(text_of(item, "category") or "")
        where = unquote(text_of(item, "cell") or "")
        if rule not in known:
            raise CannotCheck(f"cannot parse the report {path}: a marker of rule "
                              f"'{rule}', which it does not list")
        shape, values = None, {}
        for value in item.iter("value"):
            text = (value.text or "").strip()
            found = PROPERTY.match(text)
            if found:
                try:
                    values[found.group(1)] = float(found.group(2))
                except ValueError:
                    pass
            elif shape is None:
                shape = text
        markers.setdefault((rule, where), []).append((shape, values))
    return rules, markers, placements(root)


def placements(root):
    # each cell's example placement in its parent, as the report keeps one
    found = {}
    cells = root.find("cells")
    for cell in [] if cells is None else cells.findall("cell"):
        name = text_of(cell, "name")
        variant = text_of(cell, "variant")
        ref = cell.find("references/ref")
        if not name or ref is None:
            continue
        parent = unquote(text_of(ref, "parent") or "")
        trans = text_of(ref, "trans") or ""
        found[unquote(name) + (f":{variant}" if variant else "")] = (parent, trans)
    return found


# a placement as the report writes it, "r90 *1 10,20" or "m45 *1 0,-5"
TRANS = re.compile(r"^([rm])(0|45|90|135|180|270)\s+\*(\S+)\s+(\S+),(\S+)$")
ROTATIONS = {
    "r0": lambda x, y: (x, y), "r90": lambda x, y: (-y, x),
    "r180": lambda x, y: (-x, -y), "r270": lambda x, y: (y, -x),
    "m0": lambda x, y: (x, -y), "m45": lambda x, y: (y, x),
    "m90": lambda x, y: (-x, y), "m135": lambda x, y: (-y, -x),
}


def to_top(points, cell, top, placed):
    # carry points from a cell up to the checked cell, or None
    seen = set()
    while cell != top:
        if cell in seen or cell not in placed:
            return None
        seen.add(cell)
        parent, trans = placed[cell]
        match = TRANS.match(trans)
        if not match or match.group(1) + match.group(2) not in ROTATIONS:
            return None
        turn = ROTATIONS[match.group(1) + match.group(2)]
        try:
            scale, dx, dy = (float(match.group(index)) for index in (3, 4, 5))
        except ValueError:
            return None
        points = [(scale * u + dx, scale * v + dy) for u, v in (turn(x, y) for x, y in points)]
        cell = parent
    return points


def points_of(shapes):
    # the corner points of the markers' shapes, in um
    points = []
    for shape in shapes:
        points.extend((float(x), float(y)) for x, y in PAIR.findall(shape or ""))
    return points


def box_of(points):
    # the box around points
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return f"({min(xs):.3f}, {min(ys):.3f})-({max(xs):.3f}, {max(ys):.3f})"


def violation(rule, description, where, found, top, placed):
    # one line for the markers of one rule in one cell
    points = points_of(shape for shape, _ in found)
    line = f"{rule}: {count_of(len(found), 'marker')}"
    if not points:
        line += " at no readable place"
    elif where == top:
        line += f" {'at' if len(found) == 1 else 'within'} {box_of(points)}"
    else:
        line += f" in cell {where or '(none)'} at {box_of(points)}"
        lifted = to_top(points, where, top, placed)
        if lifted:
            line += f", by one of its placements at {box_of(lifted)} in {top}"
    key = ratio_key(rule)
    ratios = [values[key] for _, values in found if key in values]
    if ratios:
        line += f", ratio {'up to ' if len(ratios) > 1 else ''}{max(ratios):.2f}"
    text = re.sub(r"^[\d.]+\s+" + re.escape(rule) + r":\s*", "", description)
    if text:
        line += f"; rule: {text}"
    return line


def check(argv):
    # check the inputs and tools, run the deck and read its report
    gds, cell, folder, deck = parse_arguments(argv)
    say(f"checking cell {cell} in {gds}")
    find_cell(gds, cell)
    deck = find_deck(deck)
    klayout = shutil.which("klayout")
    if klayout is None:
        raise CannotCheck("klayout not found on PATH")
    if folder is None:
        stem = os.path.basename(gds)
        stem = stem[:-4] if stem.lower().endswith(".gds") else stem
        folder = os.path.join(ROOT, "build", "antenna", f"{stem}_{cell}")
    report = run_deck(klayout, deck, gds, cell, os.path.abspath(folder))
    rules, markers, placed = read_report(report, cell)
    total = sum(len(found) for found in markers.values())
    say(f"report {report}: {count_of(len(rules), 'rule')}, {count_of(total, 'marker')}")
    lines = []
    for rule, description in rules:
        for (name, where), found in markers.items():
            if name == rule:
                lines.append(violation(rule, description, where, found, cell, placed))
    return lines, len(rules), total


def main():
    try:
        lines, rules, total = check(sys.argv[1:])
    except CannotCheck as error:
        say(f"error: {error}")
        say("FAIL (cannot check)")
        sys.exit(2)
    except Exception:
        say("error: check crashed: " + traceback.format_exc().strip().replace("\n", " | "))
        say("FAIL (cannot check)")
        sys.exit(2)
    for line in lines:
        say(f"violation: {line}")
    if lines:
        say(f"FAIL ({count_of(len(lines), 'violation')}, {count_of(total, 'marker')})")
        sys.exit(1)
    say(f"pass ({count_of(rules, 'rule')}, no marker)")


main()
