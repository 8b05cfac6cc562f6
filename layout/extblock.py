"""EXTBlock over the rppd bodies"""

import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)

    # Cover every resistor body in the cell that holds it, since Magic writes none
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        cell.shapes(extblock).insert(bodies.merged())
        count += bodies.count()
    if count == 0:
        sys.exit(f"extblock: no rppd body (128/0) in {path}")
    layout.write(path)
    print(f"extblock: covered {count} rppd bodies in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
