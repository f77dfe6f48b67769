import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)

    # magic writes poly resistors without extblock, and rhigh without nsd; both follow the resistor's psd
    found = 0
    for cell in layout.each_cell():
        if not cell.name.startswith(("rppd", "rhigh")):
            continue
        region = db.Region(cell.shapes(psd)).merged()
        if region.is_empty():
            sys.exit(f"{cell.name}: no pSD to follow")
        cell.shapes(extblock).insert(region)
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).insert(region)
        found += 1
    if not found:
        sys.exit(f"{source}: no resistor cells")
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
