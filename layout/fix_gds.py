import sys

import klayout.db as db

POLY = (5, 0)
POLY_RES = (128, 0)
PSD = (14, 0)
EXT_BLOCK = (111, 0)


def fix(source, target):
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(*POLY)
    poly_res = layout.layer(*POLY_RES)
    psd = layout.layer(*PSD)
    ext_block = layout.layer(*EXT_BLOCK)
    grow = int(round(0.18 / layout.dbu))
    fixed = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(poly_res))
        if bodies.is_empty():
            continue
        # rppd is the p-doped poly resistor: its body lies under pSD
        p_bodies = bodies & db.Region(cell.shapes(psd))
        if p_bodies.is_empty():
            continue
        existing = db.Region(cell.shapes(ext_block))
        heads = db.Region(cell.shapes(poly)).interacting(p_bodies)
        block = (heads + p_bodies).merged().sized(grow) - existing
        cell.shapes(ext_block).insert(block)
        fixed += 1
    layout.write(target)
    print(f"{source}: EXTBlock added in {fixed} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: fix_gds.py SOURCE.gds TARGET.gds")
    fix(sys.argv[1], sys.argv[2])
