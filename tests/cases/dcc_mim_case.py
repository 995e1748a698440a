# =============================================================================
# dcc_mim_case.py  Pair row with a MIM between its two halves
# =============================================================================
"""Copies a pair row and joins fold_p to a MIM's bottom plate and fold_m to
its top plate, each by a via stack from the label on metal1."""

import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.top_cell()
cell.flatten(True)


def rect(spec, x0, y0, x1, y1):
    box = db.DBox(x0, y0, x1, y1).to_itype(layout.dbu)
    cell.shapes(layout.layer(*spec)).insert(box)


def label_at(name):
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string == name:
                return shape.text.trans.disp.x * layout.dbu, shape.text.trans.disp.y * layout.dbu
    sys.exit(f"no label {name} in {sys.argv[1]}")


def stack(x, y, top):
    rect((68, 44), x - 0.13, y - 0.13, x + 0.13, y + 0.13)
    rect((69, 20), x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    rect((69, 44), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    if top:
        rect((70, 20), x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        rect((70, 44), x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# Bottom plate on fold_p, top plate on fold_m
px, py = label_at("fold_p")
mx, my = label_at("fold_m")
stack(px, py, False)
rect((70, 20), px - 0.3, py - 12.0, px + 10.0, py + 0.3)
rect((89, 44), px + 1.0, py - 11.0, px + 9.0, py - 3.0)
rect((70, 44), px + 4.9, py - 7.1, px + 5.1, py - 6.9)
stack(mx, my, True)
rect((71, 20), px + 0.9, py - 11.1, mx + 0.3, my + 0.3)

layout.write(sys.argv[2])
