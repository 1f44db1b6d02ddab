"""lisca I/O slice row: eight abutting slices"""

import sys

import klayout.db as db

SLICE = sys.argv[1] if len(sys.argv) > 1 else "build/gds/io_slice.gds"
OUT = sys.argv[2] if len(sys.argv) > 2 else "build/gds/io_slice_row.gds"
COUNT, PITCH = 8, 80.0
JOINED = ("VDD", "VSS", "ESD_RC")           # buses that join across the slice edges
OWN = ("PAD", "PGATE", "NGATE")             # each slice's own ports, numbered 1 to 8
INNER = ("gate",)                           # net names, as XS1_gate to XS8_gate

layout = db.Layout()
try:
    layout.read(SLICE)
except RuntimeError as error:
    sys.exit(f"io_slice_row: cannot read {SLICE}: {error}")
cell = layout.cell("io_slice")
if cell is None:
    sys.exit(f"io_slice_row: {SLICE} has no cell io_slice")

# find the slice's labels; its copy keeps them, since signoff's LVS flattens
# the row with the top cell's labels only
texts = {}
for index in layout.layer_indexes():
    for shape in cell.shapes(index).each(db.Shapes.STexts):
        texts.setdefault(shape.text_string, []).append((index, shape.text_pos))
missing = [name for name in JOINED + OWN + INNER if name not in texts]
if missing:
    sys.exit(f"io_slice_row: {SLICE} has no label {', '.join(missing)}")

top = layout.create_cell("io_slice_row")
step = int(round(PITCH / layout.dbu))
for k in range(COUNT):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(k * step, 0)))


def label(index, text, pos, port):
    """A text at pos in the top cell, with a 0.2 um pin square under a port's."""
    top.shapes(index).insert(db.Text(text, db.Trans(pos)))
    if port:
        half = int(round(0.1 / layout.dbu))
        top.shapes(index).insert(db.Box(pos.x - half, pos.y - half, pos.x + half, pos.y + half))


# label the joined buses once, at the first slice, and the own ports on each
for name in JOINED:
    for index, pos in texts[name]:
        label(index, name, pos, True)
for k in range(COUNT):
    shift = db.Vector(k * step, 0)
    for name in OWN:
        for index, pos in texts[name]:
            label(index, f"{name}{k + 1}", pos + shift, True)
    for name in INNER:
        for index, pos in texts[name]:
            label(index, f"XS{k + 1}_{name}", pos + shift, False)

layout.write(OUT)
print(f"io_slice_row: {COUNT} slices at {PITCH:g} um, {COUNT * PITCH:g} x "
      f"{cell.dbbox().height():g} um, written to {OUT}")
