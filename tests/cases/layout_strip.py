# lisca test input: a copy of a GDS with a layer or a label taken out
#
#   python3 layout_strip.py IN.gds OUT.gds (--layer L/D | --label TEXT)

import sys

import klayout.db as db

source, out, what, value = sys.argv[1:5]
layout = db.Layout()
layout.read(source)
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for cell in layout.each_cell():
        shapes = cell.shapes(index)
        if what == "--layer" and f"{info.layer}/{info.datatype}" == value:
            shapes.clear()
        elif what == "--label":
            for shape in list(shapes.each()):
                if shape.is_text() and shape.text_string == value:
                    shapes.erase(shape)
layout.write(out)
