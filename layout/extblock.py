"""EXTBlock over the rppd arrays"""

import sys

import klayout.db as db

EXTBLOCK = (111, 0)
# Gaps under the EXTBlock spacing of 0.31 um are closed, so each row of units carries one block.
CLOSE_UM = 0.16


def main(path, top):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(top)
    if cell is None:
        sys.exit(f"extblock: no cell {top} in {path}")

    # collect the resistor outlines
    region = db.Region()
    for instance in cell.each_inst():
        if instance.cell.name.startswith("rppd"):
            region.insert(instance.bbox())
    if region.is_empty():
        sys.exit(f"extblock: no rppd instance in {top}")

    # merge each row and write the block
    close = int(round(CLOSE_UM / layout.dbu))
    region = region.sized(close).sized(-close)
    cell.shapes(layout.layer(*EXTBLOCK)).insert(region)
    layout.write(path)
    print(f"extblock: {region.count()} blocks over {path}", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
