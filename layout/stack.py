import sys

import klayout.db as db

# ports that the stack joins from slice to slice, and those each slice keeps
SHARED = ("vin", "ck", "ckb", "pd", "pdb", "avdd", "avss")
OWN = ("ib", "t", "tap")
SLICES = 3


def stack(source, target):
    layout = db.Layout()
    layout.read(source)
    slice_cell = layout.cell("locfa_slice")
    if slice_cell is None:
        sys.exit(f"{source}: no cell locfa_slice")
    pitch = slice_cell.dbbox().height()
    top = layout.create_cell("locfa_slice_stack")
    for k in range(SLICES):
        top.insert(db.DCellInstArray(slice_cell.cell_index(), db.DTrans(0, pitch * k)))

    # the stack's ports are the slices' labels, renamed
    found = set()
    for index in layout.layer_indexes():
        for shape in list(slice_cell.shapes(index).each()):
            if not shape.is_text():
                continue
            name = shape.text_string
            found.add(name)
            x, y = shape.dtext.trans.disp.x, shape.dtext.trans.disp.y
            for k in range(SLICES):
                if name in SHARED:
                    names = [name] if k == 0 else []
                elif name in OWN:
                    names = [f"{name}{k}"]
                elif name == "lad_lo":
                    names = [f"lad{k}"]
                elif name == "lad_hi":
                    names = [f"lad{k + 1}"] if k == SLICES - 1 else []
                else:
                    names = []
                for label in names:
                    top.shapes(index).insert(db.DText(label, db.DTrans(x, y + pitch * k)))
    missing = set(SHARED + OWN + ("lad_lo", "lad_hi")) - found
    if missing:
        sys.exit(f"{source}: no label for {', '.join(sorted(missing))}")
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: stack.py SLICE.gds STACK.gds")
    stack(sys.argv[1], sys.argv[2])
