"""lisca output buffer ties (review finding W3)"""

import sys

import klayout.db as db

from gds import open_cell

# Each output gate needs its own tie within REACH: a strip beside its source
# is 0.64 um from the gate, the next pair's strip 2.2 um and the ring 2.3 um.
REACH = 1.0   # um, gate edge to tie
ACTIV, POLY, PSD, NWELL, CONT = (1, 0), (5, 0), (14, 0), (31, 0), (6, 0)
STACK = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
         (125, 0), (126, 0), (133, 0), (134, 0)]       # Metal1, Via1, ... TopVia2, TopMetal2
LABELS = {"PAD": (134, 2), "VDD": (126, 2), "VSS": (134, 2)}


class Unchecked(Exception):
    pass


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: tapcheck.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        lines, ok = check(argv[1], argv[2] if len(argv) == 3 else "io_slice")
    except Unchecked as error:
        print(f"tapcheck: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if ok else 1


def check(path, name):
    layout, cell = open_cell(path, name, Unchecked)

    def get(layer):
        index = layout.find_layer(*layer)
        shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
        if shapes.is_empty():
            raise Unchecked(f"no shapes on layer {layer[0]}/{layer[1]}")
        return shapes

    activ, poly, psd, nwell = get(ACTIV), get(POLY), get(PSD), get(NWELL)
    diffusion = activ - poly
    layers = [diffusion, poly, get(CONT)] + [get(layer) for layer in STACK]
    nets = {net: trace(layout, cell, layers, net, layer) for net, layer in LABELS.items()}

    gates = (poly & activ).merged()
    pmos = gates & psd
    nmos = gates - psd
    ntap_vdd = (activ - psd) & nwell & nets["VDD"]
    ptap_vss = (activ & psd) - nwell & nets["VSS"]
    grow = int(round(REACH * 1000))
    lines, ok = [], True
    for kind, found, ties, tie in (("PMOS", pmos, ntap_vdd, "VDD ntap"), ("NMOS", nmos, ptap_vss, "VSS ptap")):
        output = [g for g in found.each() if not (diffusion.interacting(db.Region(g).sized(1)) & nets["PAD"]).is_empty()]
        if not output:
            raise Unchecked(f"no output {kind} gate (a {kind} gate beside a diffusion on PAD)")
        bare = [g for g in output if (ties & db.Region(g).sized(grow)).is_empty()]
        lines.append(f"output {kind} gates: {len(output)}, with a {tie} within {REACH:g} um: {len(output) - len(bare)}")
        for g in bare:
            box = g.bbox()
            lines.append(f"  no {tie} within {REACH:g} um of the gate at ({box.center().x / 1000:.3f}, "
                         f"{box.center().y / 1000:.3f}) um")
            ok = False
    lines.append("tapcheck: " + ("every output gate has its tie" if ok else "FAILED"))
    return lines, ok


def trace(layout, cell, layers, net, label_layer):
    """The net's diffusion, traced from its label on the top metal through
    touching shapes: diffusion and poly to contacts, then up the stack."""
    index = layout.find_layer(*label_layer)
    spots = db.Region()
    if index is not None:
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == net:
                p = shapes.trans() * shape.text.trans.disp
                spots.insert(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
            shapes.next()
    links = [(0, 2), (1, 2)] + [(k, k + 1) for k in range(2, len(layers) - 1)]
    top = 3 + STACK.index((label_layer[0], 0))
    found = [db.Region() for _ in layers]
    found[top] = layers[top].interacting(spots)
    if found[top].is_empty():
        raise Unchecked(f"no label {net} on metal {label_layer[0]}/{label_layer[1]}")
    fresh = [region.dup() for region in found]
    while any(not region.is_empty() for region in fresh):
        grown = [db.Region() for _ in layers]
        for a, b in links + [(b, a) for a, b in links]:
            if not fresh[a].is_empty():
                grown[b] += layers[b].interacting(fresh[a])
        fresh = [(grown[k].merged() - found[k]) for k in range(len(layers))]
        found = [(found[k] + fresh[k]).merged() for k in range(len(layers))]
    return found[0]


if __name__ == "__main__":
    sys.exit(main(sys.argv))
