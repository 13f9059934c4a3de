"""Add the EXTBlock layer (111/0) over every rppd body, which Magic leaves out of its GDS."""
import sys

import klayout.db as db

RPPD = (128, 0)
POLY = (5, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    body = db.Region(top.begin_shapes_rec(layout.layer(*RPPD)))
    if body.is_empty():
        sys.exit(f"{path}: no rppd body found")
    heads = db.Region(top.begin_shapes_rec(layout.layer(*POLY))).interacting(body)
    resistors = (body + heads).merged()
    # the kit's cif rule grows the whole resistor, heads included, by 0.18 um
    block = db.Region([db.Box(polygon.bbox()) for polygon in resistors.each()]).sized(int(round(0.18 / layout.dbu)))
    top.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())
    layout.write(path)
    print(f"{path}: EXTBlock over {resistors.count()} resistors")


if __name__ == "__main__":
    main(sys.argv[1])
