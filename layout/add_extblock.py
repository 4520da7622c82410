import sys

import klayout.db as db

# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD as well. Both go back
# over each resistor's pSD, which is the poly body grown by the enclosure the DRC deck asks for.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd") or cell.name.startswith("rhigh"):
        region = db.Region(cell.shapes(psd)).merged()
        cell.shapes(extblock).insert(region)
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).insert(region)
layout.write(path)
