# First drawn cells

We drew bh_cstore, bh_div and bh_ota with the kit's Magic device generators, one Tcl script each in
layout/, and judged each with its own analog configuration (`signoff run signoff/CELL.toml`). Four
faults came up on the way, each found by that run.

- **Storage capacitor plates left apart.** The cap_cmim generator's 2 x 2 array joined only some of
  its plates, so LVS saw two capacitors and four nets, and the bench read 13 to 16 pF. The script now
  fills Metal5 and TopMetal1 across the array, which joins every bottom and every top plate. The cell
  reads 26.6 to 32.4 pF over the corners.
- **Divider resistors not recognised.** Magic writes rhigh without EXTBlock (111/0) and without the
  nSD (7/0) that the kit's PCell puts over its pSD, so the KLayout deck and LVS saw no resistor.
  `layout/resistor_layers.py` adds both to every cell that holds a PolyRes shape, right after Magic
  writes the GDS.
- **Gate contact under the metal2 minimum area.** The range switch's lower gate contact carries a
  metal2 pad of 0.075 um2 against the 0.144 um2 of M2.d. The script extends that pad downwards.
- **Abutting guard rings made contact bars.** In the amplifier the rings of neighbouring devices first
  overlapped by 0.16 um, so their contact columns fell 0.16 um apart and merged into bars (CntB.a1,
  CntB.b, CntB.h1). The devices are now placed at a pitch of l + 1.40 um, where neighbouring rings share
  one centre line and their contacts coincide.

The wire loads of a drawn cell (its cparasitic instances) are removed from its schematic, since the
extracted netlist now carries the real wiring.
