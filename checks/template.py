import os
import re
import sys

from template_measure import BOUNDARY, FEATURES, RAILS, Failure, boundary, describe, edge_bands, full_width, read_layout, region, um

HEADER = ["feature", "layer", "y from", "y to", "x from", "x to"]
NUMBER = r"-?\d+\.\d{3}"


# NOTE
def simple_tables(lines):
    tables = []
    for i, line in enumerate(lines):
        rule = line.rstrip()
        if not re.fullmatch(r"=+( +=+)+", rule) or i + 2 >= len(lines) or lines[i + 2].rstrip() != rule:
            continue
        starts = [m.start() for m in re.finditer(r"=+", rule)]
        cut = lambda text: [text[a:b].strip() for a, b in zip(starts, starts[1:] + [None])]
        rows = []
        for body in lines[i + 3:]:
            if body.rstrip() == rule:
                tables.append((cut(lines[i + 1]), rows))
                break
            rows.append((cut(body), body))
    return tables


def nm(text, what):
    if not re.fullmatch(NUMBER, text):
        raise Failure("note: %s %r is not a number in um" % (what, text))
    return round(float(text) * 1000)


def parse_note(path):
    if not os.path.isfile(path):
        raise Failure("%s: no such note" % path)
    with open(path) as stream:
        tables = [rows for header, rows in simple_tables(stream.read().splitlines()) if header == HEADER]
    if len(tables) != 1:
        raise Failure("%s: expected one CoreSite2h table, found %d" % (path, len(tables)))
    note = {"rows": []}
    for cells, line in tables[0]:
        name, layer, low, high, left, right = cells
        if not re.fullmatch(r"\d+/\d+(?: [&-] \d+/\d+)?", layer):
            raise Failure("note: cannot read the layer of %r" % line)
        y1, y2 = nm(low, "y from"), nm(high, "y to")
        reach_left = -nm(left, "x from")
        if y2 <= y1 or reach_left < 0:
            raise Failure("note: empty or inverted range in %r" % line)
        if name == "boundary":
            site = re.fullmatch(r"W = n x (%s)" % NUMBER, right)
            if not site or layer != BOUNDARY or (y1, reach_left) != (0, 0) or nm(site.group(1), "site") <= 0:
                raise Failure("note: cannot read the boundary row %r" % line)
            note["height"], note["site"] = y2, nm(site.group(1), "site")
            continue
        reach = re.fullmatch(r"W(?: \+ (%s))?" % NUMBER, right)
        if not reach:
            raise Failure("note: cannot read x to in %r" % line)
        reach_right = nm(reach.group(1), "x to") if reach.group(1) else 0
        note["rows"].append((name, layer, y1, y2, reach_left, reach_right))
    names = {r[0] for r in note["rows"]}
    missing = [f[0] for f in FEATURES if f[0] not in names] + ([] if "site" in note else ["boundary"])
    if missing:
        raise Failure("note: the CoreSite2h table lacks %s" % ", ".join(missing))
    return note


# CELL
def check_cell(path, note, report, mismatches):
    layout = read_layout(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Failure("%s: expected one top cell, found %d" % (path, len(tops)))
    cell = tops[0]
    box = boundary(layout, cell)

    def result(feature, side, expected, found, deviation):
        text = "ok" if found is None else found
        report.append("%-10s  %-14s  %-25s  %-5s  %s" % (cell.name, feature, expected, side, text))
        if found is not None:
            mismatches.append((deviation, "%s %s %s %s" % (cell.name, feature, expected, side)))

    expected = "0.000..%s x n %s" % (um(note["height"]), um(note["site"]))
    found = "%s..%s x %s..%s" % (um(box.bottom), um(box.top), um(box.left), um(box.right))
    good = box.height() == note["height"] and box.width() > 0 and box.width() % note["site"] == 0
    result("boundary", "both", expected, None if good else found, None)

    layers = []
    for row in note["rows"]:
        if row[1] not in layers:
            layers.append(row[1])
    for layer in layers:
        rows = [r for r in note["rows"] if r[1] == layer]
        shapes = region(layout, cell, layer)
        for side in ("left", "right"):
            bands = edge_bands(shapes, box, side)
            for name, _, y1, y2, reach_left, reach_right in rows:
                want = (y1, y2, reach_left if side == "left" else reach_right)
                hits = [b for b in bands if b[0] < y2 and b[1] > y1]
                bands = [b for b in bands if b not in hits]
                if len(hits) != 1:
                    result(name, side, describe(want), "met %d times" % len(hits), None)
                elif hits[0] == want:
                    result(name, side, describe(want), None, None)
                elif hits[0][2] is None:
                    result(name, side, describe(want), describe(hits[0]), None)
                else:
                    deviation = max(abs(a - b) for a, b in zip(hits[0], want))
                    result(name, side, describe(want), "%s, off by %d nm" % (describe(hits[0]), deviation), deviation)
            for band in bands:
                result(layer, side, "nothing else", "extra %s" % describe(band), None)
        for name, _, y1, y2, _, _ in rows:
            if name in RAILS:
                good = full_width(shapes, box, y1, y2)
                result(name, "width", "%s..%s full width" % (um(y1), um(y2)), None if good else "not full width", None)


def main(argv):
    args = argv[1:]
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc", "template_kit.rst")
    if args[:1] == ["--note"] and len(args) > 1:
        path, args = args[1], args[2:]
    if not args:
        print("template: FAIL, no cell GDS given")
        return 1
    try:
        note = parse_note(path)
    except Failure as error:
        print("template: FAIL, %s" % error)
        return 1

    report, mismatches, errors = [], [], []
    for gds in args:
        try:
            check_cell(gds, note, report, mismatches)
        except Failure as error:
            errors.append(str(error))
    print("\n".join(report + errors))

    if not mismatches and not errors:
        print("template: PASS, %d GDS checked against the CoreSite2h table" % len(args))
        return 0
    measured = [m for m in mismatches if m[0] is not None]
    worst = "largest measured deviation %d nm (%s)" % max(measured, key=lambda m: m[0]) if measured else "no deviation measurable"
    features = "%d mismatched feature%s" % (len(mismatches), "" if len(mismatches) == 1 else "s")
    print("template: FAIL, %s, %d unreadable GDS, %s" % (features, len(errors), worst))
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
