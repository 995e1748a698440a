# =============================================================================
# gds_read.py  Reading one cell of a GDS for the layout checks
# =============================================================================
"""Shared by pin_check.py and dcc_check.py: the error that a check reports as
an unreadable layout (exit status 2), and the reading of the named cell, or
of the top cell when none is named."""

import klayout.db as db


class Unreadable(Exception):
    pass


def load(path, cellname, flatten=False):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unreadable(f"cannot read {path}: {error}")
    cell = layout.cell(cellname) if cellname else layout.top_cell()
    if cell is None:
        raise Unreadable(f"{path} has no cell {cellname}")
    if flatten:
        cell.flatten(True)
    return layout, cell
