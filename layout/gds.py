"""lisca layout reading"""

import klayout.db as db


def open_cell(path, name, error):
    """layout and cell name of the GDS at path; error is raised if either is missing"""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as reason:
        raise error(f"cannot read {path}: {reason}")
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{path} has no cell {name}")
    return layout, cell
