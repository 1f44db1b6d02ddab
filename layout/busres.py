"""lisca bus and strap resistance of a drawn slice"""

import sys

import klayout.db as db

from gds import open_cell

# SG13G2 process specification, section 2.13: maximum sheet resistance at
# 27 C, TC1 and the most negative line width delta. A resistance is the
# sheet times the integral of length over width, each piece across the
# current narrowed by that delta; the bus is the net between its extents at
# the two slice edges (boundary 189/0), a strap runs to its farthest via.
T_MEASURED, T_HOT = 27.0, 85.0
METALS = {
    "TopMetal1": {"layer": (126, 0), "labels": [(126, 2), (126, 25)], "via": (125, 0),
                  "rs_max": 21.0e-3, "tc1": 3700e-6, "dw": -0.30},
    "TopMetal2": {"layer": (134, 0), "labels": [(134, 2), (134, 25)], "via": (133, 0),
                  "rs_max": 14.5e-3, "tc1": 3800e-6, "dw": -0.34},
}
BOUNDARY = (189, 0)
# name, metal, net, what: "bus", "edge" (from the pad edge up), "up" or "down" from the bus
ITEMS = [
    ("vdd_bus_ohm", "TopMetal1", "VDD", "bus"),
    ("vss_bus_ohm", "TopMetal2", "VSS", "bus"),
    ("pad_strap_ohm", "TopMetal2", "PAD", "edge"),
    ("vdd_strap_ohm", "TopMetal1", "VDD", "up"),
    ("vss_strap_ohm", "TopMetal2", "VSS", "down"),
]


class Unmeasured(Exception):
    pass


def sheet(metal):
    """Highest sheet resistance at 85 C, ohm per square."""
    m = METALS[metal]
    return m["rs_max"] * (1 + m["tc1"] * (T_HOT - T_MEASURED))


def load(path, name):
    return open_cell(path, name, Unmeasured)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        raise Unmeasured(f"no layer {layer[0]}/{layer[1]}")
    found = db.Region(cell.begin_shapes_rec(index)).merged()
    if found.is_empty():
        raise Unmeasured(f"layer {layer[0]}/{layer[1]} is empty")
    return found


def net(layout, cell, metal, name):
    """The merged piece of the metal under the label name."""
    plate = region(layout, cell, METALS[metal]["layer"])
    for layer in METALS[metal]["labels"]:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == name:
                point = shapes.trans() * shape.text.trans.disp
                spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                piece = plate.interacting(spot)
                if piece.is_empty():
                    raise Unmeasured(f"label {name} on {metal} lies on no {metal}")
                if not piece.non_rectilinear().is_empty():
                    raise Unmeasured(f"{name} on {metal} has edges that are not Manhattan")
                return piece
            shapes.next()
    raise Unmeasured(f"no label {name} on {metal}")


def widths(piece, box, across_x, dw):
    """Width of the piece across the box, for each slab between its corners:
    [(start, end, width)] along y when across_x, else along x."""
    part = (piece & db.Region(box)).merged()
    cuts = set()
    for poly in part.each():
        for edge in poly.each_edge():
            cuts.update((edge.p1.y, edge.p2.y) if across_x else (edge.p1.x, edge.p2.x))
    cuts.update((box.bottom, box.top) if across_x else (box.left, box.right))
    cuts = sorted(c for c in cuts if (box.bottom <= c <= box.top if across_x else box.left <= c <= box.right))
    slabs = []
    for a, b in zip(cuts, cuts[1:]):
        if b <= a:
            continue
        slab = db.Box(box.left, a, box.right, b) if across_x else db.Box(a, box.bottom, b, box.top)
        pieces = [p.bbox() for p in (part & db.Region(slab)).merged().each()]
        width = sum((p.width() if across_x else p.height()) / 1000 + dw for p in pieces)
        slabs.append((a / 1000, b / 1000, width))
    return slabs


def squares(slabs, what):
    total = 0.0
    for a, b, width in slabs:
        if width <= 0:
            raise Unmeasured(f"{what} has no metal across it between {a:.3f} and {b:.3f} um")
        total += (b - a) / width
    return total


def band(piece, edge):
    """The bus: y range of the piece where it meets both slice edges."""
    spans = []
    for x in (edge.left, edge.right - 1):
        hit = (piece & db.Region(db.Box(x, edge.bottom, x + 1, edge.top))).bbox()
        if hit.empty():
            return None
        spans.append((hit.bottom, hit.top))
    low, high = max(s[0] for s in spans), min(s[1] for s in spans)
    return (low, high) if high > low else None


def measure(layout, cell, name, metal, label, what):
    edge = region(layout, cell, BOUNDARY).bbox()
    piece = net(layout, cell, metal, label)
    dw = METALS[metal]["dw"]
    if what == "edge":
        start = piece.bbox().bottom
        if start != edge.bottom:
            raise Unmeasured(f"{label} on {metal} does not reach the pad edge")
    else:
        bus = band(piece, edge)
        if bus is None:
            raise Unmeasured(f"{label} on {metal} does not run from slice edge to slice edge")
        if what == "bus":
            box = db.Box(edge.left, bus[0], edge.right, bus[1])
            return sheet(metal) * squares(widths(piece, box, False, dw), name)
        start = bus[1] if what == "up" else bus[0]
    vias = region(layout, cell, METALS[metal]["via"]) & piece
    ends = [v.bbox().top if what != "down" else v.bbox().bottom for v in vias.each()]
    ends = [e for e in ends if (e > start if what != "down" else e < start)]
    if not ends:
        raise Unmeasured(f"no {metal} via under {label} beyond its {'edge' if what == 'edge' else 'bus'}")
    far = max(ends) if what != "down" else min(ends)
    box = db.Box(edge.left, min(start, far), edge.right, max(start, far))
    return sheet(metal) * squares(widths(piece, box, True, dw), name)


def ports(path, name):
    """The port list of subcircuit name in a SPICE file, continuation lines joined."""
    try:
        text = open(path).read().replace("\n+", " ")
    except OSError as error:
        raise Unmeasured(f"cannot read the netlist {path}: {error}")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise Unmeasured(f"the netlist {path} defines no subcircuit {name}")


def main(argv):
    args = argv[1:]
    netlist = None
    if "--netlist" in args:
        at = args.index("--netlist")
        netlist, args = (args[at + 1] if at + 1 < len(args) else ""), args[:at] + args[at + 2:]
    if len(args) not in (1, 2):
        print("usage: busres.py GDS [CELL] [--netlist SPICE]", file=sys.stderr)
        return 2
    name = args[1] if len(args) == 2 else "io_slice"
    try:
        if netlist is not None:
            missing = {net for _, _, net, _ in ITEMS} - set(ports(netlist, name))
            if missing:
                raise Unmeasured(f"{name} in {netlist} has no port {' '.join(sorted(missing))}")
        layout, cell = load(args[0], name)
        figures = [(item, measure(layout, cell, item, *rest)) for item, *rest in ITEMS]
    except Unmeasured as error:
        print(f"busres: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
