"""Add EXTBlock over rppd bodies

Magic writes rppd without EXTBlock (111/0). The kit's PCell covers the body
with EXTBlock as wide as SalBlock and each contact end as wide as pSD, so
this adds the union of the pSD and SalBlock that touch each PolyRes body,
in the cell that holds the body.

A cell without rppd is copied unchanged. Given CELL, only that cell and its
children are written.

Usage: $PYTHON_EXE scripts/extblock.py IN.gds OUT.gds [CELL]
"""

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main(source, target, top=None):
    layout = db.Layout()
    layout.read(source)
    index = {key: layout.layer(*key) for key in (POLYRES, PSD, SALBLOCK, EXTBLOCK)}
    if top is None:
        cells = list(layout.each_cell())
    elif layout.has_cell(top):
        root = layout.cell(top)
        cells = [root] + [layout.cell(index) for index in root.called_cells()]
    else:
        sys.exit(f"extblock: no cell {top} in {source}")
    bodies = 0
    for cell in cells:
        polyres = db.Region(cell.shapes(index[POLYRES]))
        if polyres.is_empty():
            continue
        cover = db.Region(cell.shapes(index[PSD])) + db.Region(cell.shapes(index[SALBLOCK]))
        cover = cover.merged().interacting(polyres)
        cell.shapes(index[EXTBLOCK]).insert(cover)
        bodies += polyres.count()
        print(f"extblock: {cell.name}: {polyres.count()} body, {cover.count()} cover")
    if bodies == 0:
        print(f"extblock: no rppd body in {top or source}")
    options = db.SaveLayoutOptions()
    if top is not None:
        options.select_cell(layout.cell(top).cell_index())
    layout.write(target, options)
    print(f"extblock: wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:])
