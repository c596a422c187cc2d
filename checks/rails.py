import sys

import klayout.db as db

from template_measure import Failure, boundary, read_layout, um

BANDS = [("VSS", -220, 220), ("VDD", 3560, 4000), ("VSS", 7340, 7780)]  # rail bands, nm
TRACK_X, PIN_BOTTOM, PIN_TOP = 480, 840, 2940  # VDDL pin on Metal2, nm
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30)]
VIAS = [("Via1", 19, "Metal1", "Metal2"), ("Via2", 29, "Metal2", "Metal3")]
DRAWING, PIN = 0, 2
LABELS = (1, 2, 25)  # label, pin and text purposes; Magic writes its labels on 25


# CONNECTIVITY
def extract(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, number in METALS:
        drawing = layers[name] = l2n.make_polygon_layer(layout.layer(number, DRAWING), name)
        pin = layers[name + " pin"] = l2n.make_polygon_layer(layout.layer(number, PIN), name + " pin")
        l2n.connect(drawing)
        l2n.connect(pin)
        l2n.connect(drawing, pin)
    for name, number, below, above in VIAS:
        via = layers[name] = l2n.make_polygon_layer(layout.layer(number, DRAWING), name)
        l2n.connect(via)
        l2n.connect(via, layers[below])
        l2n.connect(via, layers[above])
    l2n.extract_netlist()
    return l2n, layers


# Every text on a label purpose names the net under its origin. A text on no
# shape, or two names on one net, leaves the net set unresolved.
def label_nets(layout, cell, l2n, layers):
    names, nets, problems = {}, {}, []
    for metal, number in METALS:
        for purpose in LABELS:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                text = shape.text
                point = db.Point(text.x, text.y)
                net = l2n.probe_net(layers[metal], point) or l2n.probe_net(layers[metal + " pin"], point)
                if net is None:
                    problems.append("label %s at %s, %s on %d/%d lies on no %s shape"
                                    % (text.string, um(text.x), um(text.y), number, purpose, metal))
                    continue
                names.setdefault(net.cluster_id, set()).add(text.string)
                nets[net.cluster_id] = net
    for key, labels in names.items():
        if len(labels) > 1:
            problems.append("one net carries the labels %s" % ", ".join(sorted(labels)))
    return {key: "/".join(sorted(labels)) for key, labels in names.items()}, nets, problems


def net_shapes(l2n, layers, net, layer_names):
    shapes = db.Region()
    for name in layer_names:
        shapes += l2n.shapes_of_net(net, layers[name], True)
    return shapes


# CHECK
def check_cell(path, report):
    layout = read_layout(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Failure("%s: expected one top cell, found %d" % (path, len(tops)))
    cell = tops[0]
    cell.flatten(True)
    box = boundary(layout, cell)
    l2n, layers = extract(layout, cell)
    names, nets, problems = label_nets(layout, cell, l2n, layers)
    violations = list(problems)
    circuit = l2n.netlist().circuit_by_name(cell.name)
    metal1 = ["Metal1", "Metal1 pin"]

    # Rail bands
    for net_name, y1, y2 in BANDS:
        band = db.Region(db.Box(box.left, y1, box.right, y2))
        strangers = []
        for net in circuit.each_net():
            if not (net_shapes(l2n, layers, net, metal1) & band).is_empty():
                name = names.get(net.cluster_id, "an unlabelled net")
                if name != net_name:
                    strangers.append(name)
        where = "%s band %s..%s" % (net_name, um(y1), um(y2))
        report.append("%-10s  %-26s  %s" % (cell.name, where, "Metal1 of %s only" % net_name if not strangers
                                            else "Metal1 of %s" % ", ".join(sorted(set(strangers)))))
        violations += ["Metal1 of %s inside the %s" % (name, where) for name in sorted(set(strangers))]

    # Supply stubs off the rails
    bands = db.Region()
    for _, y1, y2 in BANDS:
        bands.insert(db.Box(box.left, y1, box.right, y2))
    for name in ("VSS", "VDD"):
        keys = [k for k, v in names.items() if v == name]
        off = sum((net_shapes(l2n, layers, nets[k], metal1) - bands).area() for k in keys)
        report.append("%-10s  %-26s  %.3f um2 off the rail bands" % (cell.name, name + " Metal1", off * 1e-6))

    # VDDL
    vddl = [nets[k] for k, v in names.items() if "VDDL" in v.split("/")]
    if not vddl:
        report.append("%-10s  %-26s  not applicable, the cell has no VDDL net" % (cell.name, "VDDL"))
        return violations
    touching = [net_shapes(l2n, layers, net, list(layers)).interacting(bands) for net in vddl]
    count = sum(t.count() for t in touching)
    report.append("%-10s  %-26s  %s" % (cell.name, "VDDL shapes", "clear of the rail bands" if not count
                                        else "%d touch a rail band" % count))
    if count:
        violations.append("%d VDDL shapes touch a rail band" % count)
    pins = []
    for net in vddl:
        for name, _ in METALS:
            pins += [(name, p) for p in l2n.shapes_of_net(net, layers[name + " pin"], True).each()]
    if not pins:
        violations.append("VDDL has no pin shape")
    for name, shape in pins:
        b = shape.bbox()
        where = "%s %s..%s x %s..%s" % (name, um(b.left), um(b.right), um(b.bottom), um(b.top))
        good = (name == "Metal2" and shape.is_box() and b.left + b.right == 2 * TRACK_X
                and (b.bottom, b.top) == (PIN_BOTTOM, PIN_TOP))
        report.append("%-10s  %-26s  %s" % (cell.name, "VDDL pin", where + (" on its track" if good else " off its track")))
        if not good:
            violations.append("VDDL pin %s is not the Metal2 segment at x %s, y %s..%s"
                              % (where, um(TRACK_X), um(PIN_BOTTOM), um(PIN_TOP)))
    return violations


def main(argv):
    if len(argv) < 2:
        print("rails: FAIL, no cell GDS given")
        return 1
    report, violations = [], []
    for path in argv[1:]:
        try:
            violations += ["%s: %s" % (path, v) for v in check_cell(path, report)]
        except Failure as error:
            violations.append(str(error))
    print("\n".join(report))
    if violations:
        print("\n".join(violations))
        print("rails: FAIL, %d violation%s" % (len(violations), "s"[:len(violations) > 1]))
        return 1
    print("rails: PASS, %d GDS checked" % (len(argv) - 1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
