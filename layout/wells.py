# Lists a drawn cell's isolated wells as isolbox instances: python3 layout/wells.py GDS SCHEMATIC
# Magic's IHP extraction has no isolbox device. Each nBuLay shape is one well, with the l and w of the
# nwell ring around it (0.4 um wider on every side). Its terminals are the nets of its p+ tap, of its
# nBuLay and of the substrate, and it takes the name of the schematic's isolbox with the same three nets
# and the nearest area. A well that has no such isolbox stops the script.
import re
import sys

import klayout.db as db

gds, schematic = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))


def drawn(layer, datatype):
    return l2n.make_layer(layout.layer(layer, datatype), f"l{layer}_{datatype}")


def label(layer, datatype):
    return l2n.make_text_layer(layout.layer(layer, datatype), f"t{layer}_{datatype}")


# LAYERS
activ, psd, poly, cont = drawn(1, 0), drawn(14, 0), drawn(5, 0), drawn(6, 0)
nwell, nbulay = drawn(31, 0), drawn(32, 0)
metals = [drawn(8, 0), drawn(10, 0), drawn(30, 0), drawn(50, 0), drawn(67, 0)]
vias = [drawn(19, 0), drawn(29, 0), drawn(49, 0), drawn(66, 0)]
texts = [label(8, 25), label(10, 25), label(30, 25), label(50, 25), label(67, 25)]

diffusion = activ - poly
ptap = diffusion & psd
ntap = (diffusion - psd) & nwell
source_drain = diffusion - psd - nwell
frame = db.Region(top.bbox().enlarged(10000))
isolated = nbulay - nwell
substrate = frame - nwell - nbulay
for name, region in (("ptap", ptap), ("ntap", ntap), ("sd", source_drain), ("iso", isolated),
                     ("sub", substrate)):
    l2n.register(region, name)

# CONNECTIVITY
for layer in [ptap, ntap, source_drain, isolated, substrate, nwell, nbulay, cont] + metals + vias:
    l2n.connect(layer)
for region in (ptap, ntap, source_drain):
    l2n.connect(region, cont)
l2n.connect(cont, metals[0])
for lower, via, upper in zip(metals, vias, metals[1:]):
    l2n.connect(lower, via)
    l2n.connect(via, upper)
for metal, text in zip(metals, texts):
    l2n.connect(metal, text)
l2n.connect(ptap, isolated)
l2n.connect(ptap, substrate)
l2n.connect(ntap, nwell)
l2n.connect(nwell, nbulay)
l2n.extract_netlist()

# SCHEMATIC WELLS
wanted = []
for line in open(schematic):
    words = line.split()
    if len(words) >= 5 and words[4].lower() == "isolbox":
        size = dict(re.findall(r"(\w+)=([\d.]+)u", line))
        wanted.append((words[0], tuple(words[1:4]), float(size["l"]) * float(size["w"])))

# DRAWN WELLS
unit = layout.dbu
for polygon in db.Region(top.begin_shapes_rec(layout.layer(32, 0))).merged().each():
    box = polygon.bbox()
    centre = db.DPoint(box.center().x * unit, box.center().y * unit)
    outside = db.DPoint(centre.x, (box.bottom - 2000) * unit)
    nets = tuple(l2n.probe_net(region, point).expanded_name() for region, point in
                 ((isolated, centre), (nbulay, centre), (substrate, outside)))
    length = box.width() * unit + 0.8
    width = box.height() * unit + 0.8
    matches = sorted((abs(area - length * width), name) for name, terminals, area in wanted
                     if terminals == nets)
    if not matches:
        sys.exit(f"wells.py: no isolbox of the schematic on {' '.join(nets)} for the well at {centre}")
    name = matches[0][1]
    wanted = [entry for entry in wanted if entry[0] != name]
    print(f"{name} {' '.join(nets)} isolbox l={length:.3f}u w={width:.3f}u")
