import sys

import klayout.db as db

PSD, EXTBLOCK = (14, 0), (111, 0)


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    implant = layout.find_layer(*PSD)
    marker = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        region = db.Region(cell.shapes(implant)) if implant is not None else db.Region()
        if region.is_empty():
            raise SystemExit(f"{source}: {cell.name} has no pSD to mark")
        cell.shapes(marker).insert(region.merged())
        count += 1
    if not count:
        raise SystemExit(f"{source}: no rppd cell found")
    layout.write(target)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: extblock.py MAGIC.gds LAYOUT.gds")
    print(f"EXTBlock added to {add_extblock(sys.argv[1], sys.argv[2])} rppd cells")
