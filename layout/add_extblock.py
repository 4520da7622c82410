import sys

import klayout.db as db

# Magic writes rppd without EXTBlock, so it is put back over each resistor's pSD,
# which is the poly grown by the 0.18 um EXTBlock enclosure that the DRC deck asks for.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = db.Region(cell.shapes(psd)).merged()
        cell.shapes(extblock).insert(region)
layout.write(path)
