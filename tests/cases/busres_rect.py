# lisca test layout for layout/busres.py: known rectangles
#
#   python3 busres_rect.py OUT.gds [--far-first] [--drop LAYER] [--no-label NET] [--short-bus]
#
# Cell io_slice, boundary 80 x 100 um. TopMetal1: VDD bus 80 x 12 um at
# y 20..32 and a 22 um strap up to y 62 with TopVia1s whose tops are at 45
# and 61. TopMetal2: PAD plate 20 um wide from y 0 to 40 with a TopVia2 top
# at 38; VSS bus 80 x 30 um at y 60..90 and a 25 um strap down to y 50 with
# TopVia2 bottoms at 55 and 50.5.

import sys

import klayout.db as db

args = sys.argv[1:]
out = args[0]
layout = db.Layout()
cell = layout.create_cell("io_slice")


def box(layer, x1, y1, x2, y2):
    if f"{layer[0]}/{layer[1]}" in args:
        return
    cell.shapes(layout.layer(*layer)).insert(db.Box(int(x1 * 1000), int(y1 * 1000), int(x2 * 1000), int(y2 * 1000)))


def text(layer, name, x, y):
    if name not in args:
        cell.shapes(layout.layer(*layer)).insert(db.Text(name, db.Trans(int(x * 1000), int(y * 1000))))


TM1, TM2, TV1, TV2 = (126, 0), (134, 0), (125, 0), (133, 0)
box((189, 0), 0, 0, 80, 100)
box(TM1, 0, 20, 70 if "--short-bus" in args else 80, 32)
box(TM1, 29, 32, 51, 62)
vias = [(TV1, 39.79, 60.58, 40.21, 61.0), (TV1, 39.79, 44.58, 40.21, 45.0)]
for via in (vias if "--far-first" in args else vias[::-1]):
    box(*via)
text((126, 2), "VDD", 40, 26)
box(TM2, 30, 0, 50, 40)
box(TV2, 39.55, 37.1, 40.45, 38.0)
text((134, 2), "PAD", 40, 1)
box(TM2, 0, 60, 80, 90)
box(TM2, 27.5, 50, 52.5, 60)
vias = [(TV2, 39.55, 50.5, 40.45, 51.4), (TV2, 39.55, 55.0, 40.45, 55.9)]
for via in (vias if "--far-first" in args else vias[::-1]):
    box(*via)
text((134, 2), "VSS", 40, 75)
layout.write(out)
