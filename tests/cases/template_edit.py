# Deliberate test bug: edits a copy of a GDS so that the template, kit and rails checks must catch it.
import sys

import klayout.db as db


def layer(layout, spec, create=False):
    number, datatype = (int(n) for n in spec.split("/"))
    index = layout.find_layer(number, datatype)
    if index is None and not create:
        sys.exit("no layer %s" % spec)
    return layout.layer(number, datatype) if index is None else index


def move(layout, cell, spec, x, y, edge, delta):
    if edge not in ("left", "right", "bottom", "top"):
        sys.exit("unknown edge %r" % edge)
    point = db.DPoint(float(x), float(y)).to_itype(layout.dbu)
    hits = [s for s in cell.shapes(layer(layout, spec)).each() if s.is_box() and s.box.contains(point)]
    if len(hits) != 1:
        sys.exit("%d boxes on %s at %s, %s" % (len(hits), spec, x, y))
    box = hits[0].box
    setattr(box, edge, getattr(box, edge) + int(delta))
    hits[0].box = box


def main(source, target, *operations):
    layout = db.Layout()
    layout.read(source)
    cell = layout.top_cells()[0]
    for operation in operations:
        verb, *words = operation.split()
        if verb == "cell":
            cell = layout.cell(words[0])
        elif verb == "rename":
            cell.name = words[0]
        elif verb == "drop":
            cell.shapes(layer(layout, words[0])).clear()
        elif verb == "move":
            move(layout, cell, *words)
        elif verb == "box":
            cell.shapes(layer(layout, words[0], True)).insert(db.DBox(*(float(v) for v in words[1:5])))
        elif verb == "text":
            cell.shapes(layer(layout, words[0], True)).insert(db.DText(words[1], float(words[2]), float(words[3])))
        else:
            sys.exit("unknown operation %r" % operation)
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
