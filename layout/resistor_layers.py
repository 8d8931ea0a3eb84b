# Adds the layers that Magic leaves out of an IHP rhigh or rppd in its GDS: EXTBlock (111/0) over the
# whole device, and for rhigh the nSD (7/0) that lies over its pSD.
import sys

import klayout.db as db

POLYRES = (128, 0)
RHIGH_IMPLANT = (52, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
layer = {pair: layout.layer(*pair) for pair in (POLYRES, RHIGH_IMPLANT, PSD, NSD, EXTBLOCK)}

fixed = 0
for cell in layout.each_cell():
    if cell.shapes(layer[POLYRES]).is_empty():
        continue
    cell.shapes(layer[EXTBLOCK]).insert(cell.bbox())
    if not cell.shapes(layer[RHIGH_IMPLANT]).is_empty():
        cell.shapes(layer[NSD]).insert(cell.shapes(layer[PSD]))
    fixed += 1

layout.write(path)
print(f"{path}: {fixed} resistor cells given EXTBlock")
