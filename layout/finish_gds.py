"""Add the resistor layers that Magic leaves out of its GDS: EXTBlock over rppd and rhigh, nSD over rhigh."""

import sys

import klayout.db as db

GAT_POLY = (5, 0)
POLY_RES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
ENCLOSURE_UM = 0.18  # Rppd.d and Rhi.e for EXTBlock, Rhi.c for nSD


def finish(path):
    layout = db.Layout()
    layout.read(path)
    grow = round(ENCLOSURE_UM / layout.dbu)
    changed = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(layout.layer(*POLY_RES)))
        if bodies.is_empty():
            continue
        poly = (db.Region(cell.shapes(layout.layer(*GAT_POLY))) + bodies).merged()
        cover = poly.interacting(bodies).sized(grow)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(cover)
        if cell.name.startswith("rhigh"):
            cell.shapes(layout.layer(*NSD)).insert(cover)
        changed += 1
    layout.write(path)
    print(f"{path}: resistor layers added in {changed} cells")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: finish_gds.py GDS...")
    for path in sys.argv[1:]:
        finish(path)
