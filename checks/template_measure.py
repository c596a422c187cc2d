import os
import re
import sys

import klayout.db as db

KIT_CELLS = ["sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_decap_8", "sg13g2_dfrbpq_1"]
BOUNDARY = "189/4"
REACH = 10000  # how far beyond an edge we look, in nm

# Feature name, layer expression, and where it sits in a kit row: on the
# VSS rail (0), on the VDD rail (1), or between the two (None).
FEATURES = [
    ("VSS rail", "8/0", 0),
    ("VDD rail", "8/0", 1),
    ("substrate tie", "1/0 & 14/0", 0),
    ("NWell tie", "1/0 - 14/0", 1),
    ("NWell", "31/0", 1),
    ("pSD tie band", "14/0", 0),
    ("pSD PMOS band", "14/0", None),
]
RAILS = {"VSS rail", "VDD rail"}


class Failure(Exception):
    pass


def um(value):
    return "%.3f" % (value / 1000.0)


# LAYOUT ACCESS
def read_layout(path):
    if not os.path.isfile(path):
        raise Failure("%s: no such file" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure("%s: cannot read: %s" % (path, str(error).split(" in Layout.read")[0]))
    if abs(layout.dbu - 0.001) > 1e-9:
        raise Failure("%s: database unit %g um, expected 0.001" % (path, layout.dbu))
    return layout


def region(layout, cell, expression):
    match = re.fullmatch(r"(\d+)/(\d+)(?: ([&-]) (\d+)/(\d+))?", expression)
    if not match:
        raise Failure("unknown layer expression %r" % expression)
    numbers = [int(n) for n in match.group(1, 2, 4, 5) if n is not None]
    regions = []
    for layer, datatype in zip(numbers[0::2], numbers[1::2]):
        index = layout.find_layer(layer, datatype)
        if index is None:
            raise Failure("%s: no layer %d/%d in the file" % (cell.name, layer, datatype))
        regions.append(db.Region(cell.begin_shapes_rec(index)).merged())
    if match.group(3) == "&":
        return regions[0] & regions[1]
    if match.group(3) == "-":
        return regions[0] - regions[1]
    return regions[0]


def boundary(layout, cell):
    shapes = list(region(layout, cell, BOUNDARY).each())
    if len(shapes) != 1 or not shapes[0].is_box():
        raise Failure("%s: expected one boundary box on %s, found %d shapes" % (cell.name, BOUNDARY, len(shapes)))
    box = shapes[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise Failure("%s: boundary %s does not start at the cell origin" % (cell.name, box))
    return box


# EDGE PROFILE
# Each piece of a layer met in a 1 nm strip inside the edge, as (y1, y2, reach)
# with reach the distance the layer runs on beyond the edge. Reach is None when
# the part beyond the edge is not one box of the same height, and pieces that
# lie only beyond the edge come back with reach None as well.
def edge_bands(shapes, box, side):
    x = box.left if side == "left" else box.right
    out = -1 if side == "left" else 1
    low, high = box.bottom - REACH, box.top + REACH
    inner = db.Box(min(x, x - out), low, max(x, x - out), high)
    outer = db.Box(min(x, x + out * REACH), low, max(x, x + out * REACH), high)
    beyond = [p for p in (shapes & db.Region(outer)).merged().each()]
    bands = []
    for piece in (shapes & db.Region(inner)).merged().each():
        y1, y2 = piece.bbox().bottom, piece.bbox().top
        joined = [p for p in beyond if p.bbox().bottom < y2 and p.bbox().top > y1]
        for p in joined:
            beyond.remove(p)
        reach = 0
        if joined:
            b = joined[0].bbox()
            regular = len(joined) == 1 and joined[0].is_box() and (b.bottom, b.top) == (y1, y2)
            reach = b.width() if regular else None
        bands.append((y1, y2, reach))
    bands += [(p.bbox().bottom, p.bbox().top, None) for p in beyond]
    return sorted(bands)


def full_width(shapes, box, y1, y2):
    return (db.Region(db.Box(box.left, y1, box.right, y2)) - shapes).is_empty()


def describe(band):
    y1, y2, reach = band
    return "%s..%s / %s" % (um(y1), um(y2), "irregular" if reach is None else um(reach))


# KIT MEASUREMENT
def measure_cell(layout, cell):
    box = boundary(layout, cell)
    row = box.height()
    values = {}
    for name, expression, anchor in FEATURES:
        shapes = region(layout, cell, expression)
        found = {}
        for side in ("left", "right"):
            bands = edge_bands(shapes, box, side)
            if anchor is None:
                hits = [b for b in bands if 0 < b[0] and b[1] < row]
            else:
                hits = [b for b in bands if b[0] <= anchor * row <= b[1]]
            if len(hits) != 1:
                raise Failure("%s: %s (%s) met %d times at the %s edge" % (cell.name, name, expression, len(hits), side))
            found[side] = hits[0]
        if found["left"] != found["right"]:
            raise Failure("%s: %s differs between edges, left %s, right %s"
                          % (cell.name, name, describe(found["left"]), describe(found["right"])))
        band = found["left"]
        if band[2] is None:
            raise Failure("%s: %s beyond the edge is not one box of the band's height" % (cell.name, name))
        if name in RAILS and not full_width(shapes, box, band[0], band[1]):
            raise Failure("%s: %s does not run the full cell width" % (cell.name, name))
        values[name] = band
    return box, values


def measure_kit(path):
    layout = read_layout(path)
    cells = {}
    for name in KIT_CELLS:
        cell = layout.cell(name)
        if cell is None:
            raise Failure("%s: no cell %s" % (path, name))
        cells[name] = measure_cell(layout, cell)
    problems = []
    for name, _, _ in FEATURES:
        seen = {cells[c][1][name] for c in KIT_CELLS}
        if len(seen) > 1:
            problems.append("%s differs among kit cells: %s" % (
                name, ", ".join("%s %s" % (c, describe(cells[c][1][name])) for c in KIT_CELLS)))
    heights = {cells[c][0].height() for c in KIT_CELLS}
    if len(heights) > 1:
        problems.append("kit row heights differ: %s" % ", ".join(um(h) for h in sorted(heights)))
    site = cells["sg13g2_fill_1"][0].width()
    for c in KIT_CELLS:
        if cells[c][0].width() % site:
            problems.append("%s width %s is not a whole number of %s um sites" % (c, um(cells[c][0].width()), um(site)))
    if problems:
        raise Failure("\n".join(problems))
    return cells, cells[KIT_CELLS[0]][0].height(), site


# CORESITE2H
# The upper kit row is the lower one flipped about its top edge, so every
# band is repeated mirrored and bands that then overlap are merged.
def double_height(row, band):
    y1, y2, reach = band
    spans = sorted({(y1, y2), (2 * row - y2, 2 * row - y1)})
    merged = [list(spans[0])]
    for a, b in spans[1:]:
        if a <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], b)
        else:
            merged.append([a, b])
    return [(a, b, reach) for a, b in merged]


# NOTE
def simple_table(header, rows):
    widths = [max(len(r[i]) for r in [header] + rows) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    line = lambda r: "  ".join(v.ljust(w) for v, w in zip(r, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(r) for r in rows] + [rule])


def write_note(path, cells, row, site):
    short = [c.replace("sg13g2_", "") for c in KIT_CELLS]
    kit_rows = [["boundary", BOUNDARY] + ["%s x %s" % (um(cells[c][0].width()), um(cells[c][0].height())) for c in KIT_CELLS]]
    kit_rows += [[name, expression] + [describe(cells[c][1][name]) for c in KIT_CELLS] for name, expression, _ in FEATURES]
    site_rows = [["boundary", BOUNDARY, um(0), um(2 * row), um(0), "W = n x %s" % um(site)]]
    for name, expression, _ in FEATURES:
        for y1, y2, reach in double_height(row, cells[KIT_CELLS[0]][1][name]):
            right = "W + %s" % um(reach) if reach else "W"
            site_rows.append([name, expression, um(y1), um(y2), um(-reach), right])
    text = """.. Generated by checks/template_measure.py from the sg13g2_stdcell GDS.

Kit cells
~~~~~~~~~

We measure %s in a strip 1 nm wide inside each cell edge (x = 0 and x = W) and follow each layer beyond the edge. An entry gives the y range met at the edges and, after the slash, how far the layer reaches beyond them. The rails also run the full cell width. Both edges of all four cells agree. Values are in um.

%s

CoreSite2h
~~~~~~~~~~

The upper half repeats the kit row flipped about y = %s um. The template check compares every cell with this table to the nm at both edges and asks the rails to run the full width. x is measured from the cell origin and W is the cell width. Values are in um.

%s
""" % (", ".join(KIT_CELLS[:-1]) + " and " + KIT_CELLS[-1],
       simple_table(["feature", "layer"] + short, kit_rows), um(row),
       simple_table(["feature", "layer", "y from", "y to", "x from", "x to"], site_rows))
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    with open(path + ".tmp", "w") as stream:
        stream.write(text)
    os.replace(path + ".tmp", path)


def main(argv):
    kit = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
    note = argv[2] if len(argv) > 2 else os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc", "template_kit.rst"))
    try:
        if len(argv) == 1 and not os.environ.get("PDK_ROOT"):
            raise Failure("PDK_ROOT is not set and no kit GDS is given")
        cells, row, site = measure_kit(kit)
    except Failure as error:
        print("template_measure: FAIL\n%s" % error)
        return 1
    for name, _, _ in FEATURES:
        print("%-14s %s" % (name, describe(cells[KIT_CELLS[0]][1][name])))
    write_note(note, cells, row, site)
    print("template_measure: wrote %s" % note)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
