import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
VIA1 = (19, 0)
METAL2 = (10, 0)
BOUNDARY = (189, 4)

# Label and pin purposes of the kit's layer table, and the text purpose of
# the metals. Magic writes a label on ndiff or pdiff only when it is a port,
# as text on 1/2, and drops a plain one; the kit's cells carry their pin
# names as text on 8/25.
LABELS = {
    "diffusion": [(1, 1), (1, 2)],
    "metal1": [(8, 1), (8, 2), (8, 25)],
    "metal2": [(10, 1), (10, 2), (10, 25)],
}

POWER = ("VDD", "VSS")


class SpacingError(Exception):
    pass


def um(value, dbu):
    return "%.3f" % (value * dbu)


def read_layout(path):
    if not os.path.isfile(path):
        raise SpacingError("GDS %s is missing" % path)

    # KLayout reads any format it recognises, so a text file could pass as CIF
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise SpacingError("GDS %s cannot be opened: %s" % (path, error.strerror))
    if header != b"\x00\x06\x00\x02":
        raise SpacingError("GDS %s does not begin with a GDSII header record" % path)

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SpacingError("GDS %s cannot be read: %s" % (path, str(error).strip()))
    if layout.cells() == 0:
        raise SpacingError("GDS %s holds no cells" % path)
    return layout


def flat_copy(layout, name):
    source = layout.cell(name)
    if source is None:
        raise SpacingError("cell %s is not in the GDS" % name)
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(name)
    top.copy_tree(source)
    top.flatten(-1, True)
    return flat, top


def point_to_segment(px, py, ax, ay, bx, by):
    dx = bx - ax
    dy = by - ay
    length = dx * dx + dy * dy
    if length == 0:
        return math.hypot(px - ax, py - ay)
    t = max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


# Polygons of two islands never cross, so the least distance between two
# edges lies at an end point of one of them.
def polygon_gap(first, second):
    best = None
    for a in first.each_edge():
        for b in second.each_edge():
            for p, edge in ((a.p1, b), (a.p2, b), (b.p1, a), (b.p2, a)):
                gap = point_to_segment(p.x, p.y, edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
                if best is None or gap < best:
                    best = gap
    return best


def measure(layout, name):
    flat, top = flat_copy(layout, name)
    dbu = flat.dbu

    def index(pair):
        return flat.layer(db.LayerInfo(*pair))

    # conductors and their labels
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    activ = l2n.make_polygon_layer(index(ACTIV), "activ")
    gatpoly = l2n.make_polygon_layer(index(GATPOLY), "gatpoly")
    cont = l2n.make_polygon_layer(index(CONT), "cont")
    metal1 = l2n.make_polygon_layer(index(METAL1), "metal1")
    metal1_pin = l2n.make_polygon_layer(index(METAL1_PIN), "metal1_pin")
    via1 = l2n.make_polygon_layer(index(VIA1), "via1")
    metal2 = l2n.make_polygon_layer(index(METAL2), "metal2")
    diffusion = activ - gatpoly
    l2n.register(diffusion, "diffusion")
    conductors = {"diffusion": diffusion, "metal1": metal1, "metal2": metal2}

    texts = []
    for conductor, pairs in LABELS.items():
        for pair in pairs:
            layer = l2n.make_text_layer(index(pair), "text_%d_%d" % pair)
            texts.append((pair, layer))
            l2n.connect(conductors[conductor], layer)

    # Unlike the DRC netter, the Python API joins touching shapes of one
    # layer only when that layer is declared a conductor by itself.
    for layer in (diffusion, gatpoly, cont, metal1, metal1_pin, via1, metal2):
        l2n.connect(layer)
    l2n.connect(diffusion, cont)
    l2n.connect(gatpoly, cont)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, metal1_pin)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.extract_netlist()

    all_texts = [(pair, text) for pair, layer in texts for text in layer.each()]
    if not all_texts:
        raise SpacingError("cell %s has no labels" % name)

    # nets and their names
    circuit = l2n.netlist().circuit_by_name(name)
    if circuit is None:
        raise SpacingError("cell %s gave no circuit" % name)
    named = {}
    unnamed = []
    attached = set()
    for net in circuit.each_net():
        labels = set()
        for pair, layer in texts:
            for text in l2n.texts_of_net(net, l2n.layer_of(layer), True).each():
                labels.add(text.string)
                attached.add((pair, text.string, text.x, text.y))
        if len(labels) > 1:
            raise SpacingError("cell %s: one net carries the labels %s" % (name, " ".join(sorted(labels))))
        if labels:
            named.setdefault(labels.pop(), []).append(net)
        else:
            unnamed.append(net)

    for pair, text in all_texts:
        if (pair, text.string, text.x, text.y) not in attached:
            raise SpacingError("cell %s: label %s on %d/%d at (%s, %s) touches no shape of its layer"
                               % (name, text.string, pair[0], pair[1], um(text.x, dbu), um(text.y, dbu)))
    for power in POWER:
        if power not in named:
            raise SpacingError("cell %s has no %s label" % (name, power))

    def diffusion_of(nets):
        region = db.Region()
        for net in nets:
            region += l2n.shapes_of_net(net, diffusion, True)
        return region.merged()

    def conductor_box(net):
        box = db.Box()
        for region in (diffusion, gatpoly, metal1, metal2):
            box += l2n.shapes_of_net(net, region, True).bbox()
        return box

    groups = []
    for label in sorted(named):
        groups.append([label, diffusion_of(named[label])])
    unlabelled = []
    for net in unnamed:
        region = diffusion_of([net])
        if region.is_empty():
            box = conductor_box(net)
        else:
            box = min((polygon.bbox() for polygon in region.each()), key=lambda b: (b.left, b.bottom))
        place = box.center()
        unlabelled.append((place.x, place.y, region))
    for x, y, region in sorted(unlabelled, key=lambda item: (item[0], item[1])):
        groups.append(["unlabelled@%s,%s" % (um(x, dbu), um(y, dbu)), region])

    # islands, gates and tie bands
    islands = [db.Region(polygon) for polygon in activ.merged().each()]
    gates = [db.Region(polygon) for polygon in (activ & gatpoly).merged().each()]

    boundary = db.Region(top.begin_shapes_rec(index(BOUNDARY)))
    if boundary.is_empty():
        raise SpacingError("cell %s has no cell boundary (%d/%d)" % ((name,) + BOUNDARY))
    frame = boundary.bbox()
    for island in islands:
        box = island.bbox()
        under_rail = box.bottom <= frame.bottom <= box.top or box.bottom <= frame.top <= box.top
        if not under_rail or not (island & gatpoly).is_empty():
            continue
        for label, region in groups:
            if label not in POWER and not (region & island).is_empty():
                raise SpacingError("cell %s: the tie band at y %s belongs to %s, not VDD or VSS"
                                   % (name, um(box.center().y, dbu), label))

    signal = [(label, region) for label, region in groups if label not in POWER]
    pieces = {}
    for label, region in signal:
        pieces[label] = []
        for number, island in enumerate(islands):
            for polygon in (region & island).each():
                pieces[label].append((number, polygon))

    neighbours = {label: set() for label, region in signal}
    for gate in gates:
        touching = [label for label, region in signal if not region.interacting(gate).is_empty()]
        for label in touching:
            neighbours[label].update(other for other in touching if other != label)

    # least distance to another net in another island
    order = [label for label, region in signal]
    lines = []
    for label, region in signal:
        if region.is_empty():
            lines.append("%s %s nodiffusion - -" % (name, label))
            continue
        best = None
        nearest = set()
        for other in order:
            if other == label:
                continue
            for number, polygon in pieces[label]:
                for other_number, other_polygon in pieces[other]:
                    if other_number == number:
                        continue
                    gap = polygon_gap(polygon, other_polygon)
                    if best is None or gap < best - 1e-6:
                        best = gap
                        nearest = {other}
                    elif abs(gap - best) <= 1e-6:
                        nearest.add(other)
        gate_list = ",".join(other for other in order if other in neighbours[label]) or "-"
        if best is None:
            lines.append("%s %s none - %s" % (name, label, gate_list))
        else:
            other_list = ",".join(other for other in order if other in nearest)
            lines.append("%s %s %s %s %s" % (name, label, um(best, dbu), other_list, gate_list))
    return lines


# One line a signal net: CELL NET DISTANCE_UM NEAREST GATE_NEIGHBOURS.
# DISTANCE_UM is the least edge-to-edge distance from the net's diffusion to
# the diffusion of another signal net in another Activ island, "none" when
# no other island holds one, or "nodiffusion" for a net without diffusion,
# such as an input that reaches only gates. NEAREST lists every net at that
# distance and GATE_NEIGHBOURS the signal nets across a gate from it, both
# comma-separated or "-". A net without a label is named unlabelled@X,Y, in
# um the centre of its lowest left diffusion, or of all its shapes when it
# has none.
def main(arguments):
    if len(arguments) < 2:
        sys.stderr.write("usage: spacing.py GDS CELL [CELL ...]\n")
        return 2
    try:
        layout = read_layout(arguments[0])
        lines = []
        for name in arguments[1:]:
            lines.extend(measure(layout, name))
    except SpacingError as error:
        sys.stderr.write("spacing: %s\n" % error)
        return 1
    sys.stdout.write("".join(line + "\n" for line in lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
