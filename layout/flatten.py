# Writes a flat copy of a drawn cell for Magic's extraction: python3 layout/flatten.py GDS FLAT_GDS
# The generators label every device's terminals (D, G, S, B) in its own cell. Flattened, those labels
# would join every drain, gate and source of the cell by name, so only the top cell's labels are kept.
import sys

import klayout.db as db

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
for cell in layout.each_cell():
    if cell.cell_index() == top.cell_index():
        continue
    for layer in layout.layer_indexes():
        texts = list(cell.shapes(layer).each(db.Shapes.STexts))
        for text in texts:
            cell.shapes(layer).erase(text)
top.flatten(-1, True)
top.name = "flat"
layout.write(target)
