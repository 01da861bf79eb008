"""Add EXTBlock over rppd bodies

Magic writes rppd without EXTBlock (111/0). The kit's PCell covers the body
with EXTBlock as wide as SalBlock and each contact end as wide as pSD, so
this adds the union of the pSD and SalBlock that touch each PolyRes body,
in the cell that holds the body.

A cell without rppd is copied unchanged.

Usage: $PYTHON_EXE scripts/extblock.py IN.gds OUT.gds
"""

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    index = {key: layout.layer(*key) for key in (POLYRES, PSD, SALBLOCK, EXTBLOCK)}
    bodies = 0
    for cell in layout.each_cell():
        polyres = db.Region(cell.shapes(index[POLYRES]))
        if polyres.is_empty():
            continue
        cover = db.Region(cell.shapes(index[PSD])) + db.Region(cell.shapes(index[SALBLOCK]))
        cover = cover.merged().interacting(polyres)
        cell.shapes(index[EXTBLOCK]).insert(cover)
        bodies += polyres.count()
        print(f"extblock: {cell.name}: {polyres.count()} body, {cover.count()} cover")
    if bodies == 0:
        print(f"extblock: no rppd body in {source}")
    layout.write(target)
    print(f"extblock: wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:])
