# Rectifier layout

The bridge is drawn by layout/bh_rect.tcl from the kit's sg13_hv_nmos generator, with every device at
its schematic size. The rfp half (M1 to M4) is at the left and the rfn half (M5 to M8) is its mirror
image at the right. The cell is 76.0 um by 21.3 um, 1,619 um2 by the sign-off's count.

## Placement

- Each high-side diode (M4, M8) sits at the outside in an isolated well of its own, with its 24 fingers
  in one row. Even columns are the drain and the port, odd columns the source and vrect. Its guard ring
  is the well's tap and is tied to the outer drain columns, so the body is on the port.
- The port comes in on a metal3 strap, 3 um wide, at the cell's side. The drain bus is 3.8 um of metal3
  across the lower half of the diode and runs on to the drains of M1 (M5). The source bus, 4 um wide
  across the upper half, goes through metal4 to a metal5 plate that joins the vrect bus along the top.
  The gates leave at the bottom on a metal2 bus that meets the strap.
- The mirror row is M1, M2, M1 (M5, M6, M5) in single fingers. M1's two fingers sit either side of M2,
  so both devices have one centroid. The guard rings share their sides, and M2's ring is stretched to
  M1's height so that they line up. The row's
  rings and sources are gnd, and one metal1 strip under both rows joins them.
- M3 (M7) sits in a small isolated well right above its row. Its source column runs straight down on
  metal2 to the row's gate bus, so node X stays short (about 2 fF to gnd and 2 fF to the ports).
- M3's port is the far one. The two feeds cross the centre on metal4 at two heights, 0.4 um apart, so
  the halves differ only in those last drops.
- The isolation rings are painted as the kit's isolbox draws them: nwell 1.05 um wide with its n+ tap,
  over nBuLay stopping 0.4 um inside the ring. Each ring goes up to the vrect bus.

The isolbox sizes in the schematic do not fit the devices. M4 with its guard ring is 20.94 um by
11.71 um, and the tap must keep 0.62 um from the nwell (NW.f1), so its well needs at least 24.6 um where
the schematic has 24 um by 20 um. The drawn wells are:

| well | device | schematic l, w | drawn l, w |
|---|---|---|---|
| D2, D4 | M4, M8 | 24, 20 um | 25.2, 16.4 um |
| D1, D3 | M3, M7 | 8, 6 um | 6.8, 8.82 um |

The schematic now has the drawn sizes, so the whole circuit simulates the drawn wells. At tt the rectifier bench gives 1.2589 V with them against 1.2583 V with the old ones (`signoff sim signoff/binharv.toml rectifier --corner tt --samples 0`).

## Faults on the way

Each came from `signoff run signoff/bh_rect.toml --only drc` or from `make lvs-rect`.

- **Guard ring on the gate end.** With a poly contact on one end only, the generator puts its p+ ring
  0.04 um from the bare end of the gate (pSD.j, pSD.j1, 56 places). Every device now gets
  `set_y_to_guard 0.58`, which moves the ring 0.36 um further out on both ends.
- **Gate stubs short of their pads.** The pads move with the device core when the ring grows, so the
  metal2 stubs drawn from the ring's top missed them (M2.d, M2.b). The stubs now start from the ring's
  mid-height. M3's source extension also stopped 0.19 um short of its column and now overlaps it.
- **Hole in the thick oxide.** Each generated cell writes its own ThickGateOx, and the three rings of
  the mirror row, of two core heights, leave a hole over M2 that is 0.84 um from the row's top edge
  (TGO.f). The script gives the row one ThickGateOx rectangle through the `MASKHINTS_THKOX` property.
- **Flattened labels short every net.** The generator labels the D, G, S and B terminals inside each
  device cell. A flat copy of the GDS that keeps those labels joins every node of the same name, and
  Magic then extracts one net. `layout/flatten.py` keeps the top cell's labels only.

## Extraction and LVS

Magic's IHP extraction has no isolbox device. It gives the isolated wells their own bulk nets, which is
what the schematic asks for:

| devices | bulk net extracted |
|---|---|
| M4 and M7 | rfp |
| M3 and M8 | rfn |
| M1, M2, M5, M6 | gnd |

No well diode appears. In the LVS style each ring is an ntap1 between vrect and a well node, and in the
simulation style the ring is part of vrect. The wells' junction and substrate capacitance is missing
from both.

`make build/layout/bh_rect.spice` writes the netlist that the sign-off simulates (its `extracted`).
Magic extracts a flat copy with its coupling capacitance, and `layout/wells.py` adds D1 to D4. It
takes each well from the drawn nBuLay (l and w of the ring around it), finds the nets of its p+ tap,
its nBuLay and the substrate, and names it after the schematic's isolbox on the same nets. A well
without such an isolbox stops the build.

The sign-off still cannot judge the cell:

- Its LVS refuses the schematic for the wire loads C1 to C3, which stay in until the whole circuit
  simulates the drawn cell. With C1 to C3 gone, Magic's LVS would still find no D1 to D4.
- It runs the cell's bench on the netlist above after rewriting the bench's inner names for a flat
  netlist, so `xrect.xd1.xdpwdnw:dincaparea_mod` becomes `xrect.xd1_xdpwdnw:dincaparea_mod`. An isolbox
  keeps its inner diodes under `xd1.xdpwdnw`, and writing those diodes out flat is refused ("dpwdnw is
  not defined"), so every run stops on the fcs setting. The whole circuit's RF benches set the same
  models, and with a `[[cell]]` of bh_rect in signoff/binharv.toml `signoff sim signoff/binharv.toml
  rectifier --corner tt --samples 0` stops the same way. So the whole circuit still simulates the
  schematic, and C1 to C3 stay.

`make lvs-rect`, part of `make check`, stands in for the LVS. It runs netgen on the same flat extraction, without its
capacitance, against the schematic without D1 to D4 and C1 to C3, and reports "Circuits match
uniquely". A copy of the schematic with M4 at 236 um, or with M3's bulk on gnd, fails it.

## Simulating the drawn cell

Magic's extraction alone cannot take the schematic's place in benches/rectifier.sp. The bench sets fcs
on each `dincaparea_mod` of D1 to D4 after every reset, and ngspice stops with "no such device or
model name xrect.xd1.xdpwdnw:dincaparea_mod". With the wells of build/layout/bh_rect.spice the steady
state is reached (1.2427 V at tt), but the probes on M1, M2 and M6 name schematic devices, so the
reverse charge and stack current fail and the run is void. benches/rectifier_cell.sp shares the deck
benches/rectifier.inc with the rectifier bench, but turns the probes off and puts an ideal capacitor in
place of the storage cell. It keeps the fcs setting, so it still needs the wells under their schematic
names.

Without the wells the drawn cell does not settle. In a copy of the cell bench without the fcs lines the
pins reach only 1.57 Vpp at the starting drive, where the schematic reaches 3.92 Vpp, and the next run
stops with "timestep too small" on vprobep at 89 ps. With the wells of build/layout/bh_rect.spice,
the cell bench settles at every corner:

| corner | schematic vrect | drawn vrect | schematic pin power | drawn pin power | schematic efficiency | drawn efficiency |
|---|---|---|---|---|---|---|
| tt | 1.2587 V | 1.2427 V | 224.5 uW | 225.7 uW | 26.91% | 26.42% |
| slow_cold | 1.2132 V | 1.2010 V | 198.7 uW | 196.0 uW | 29.31% | 29.40% |
| fast_hot | 1.3067 V | 1.2892 V | 251.4 uW | 255.2 uW | 24.95% | 24.25% |

All are at 4.2 Vpp on the pins (within 0.3%) and 48 uA. The schematic column is `signoff sim
signoff/bh_rect.toml rectifier_cell --schematic --corner CORNER --samples 0`. The drawn column is the
deck that run writes, with bh_rect replaced by build/layout/bh_rect.spice, run by `ngspice -b run.sp`. The
drawn cell gives 12 to 18 mV less. It carries about 59 fF from vrect to each port, about half of it
between M4's source and drain columns, where the schematic has only its 6 fF and 8 fF wire loads to gnd.
With the whole bench and bh_cstore, `signoff sim signoff/binharv.toml rectifier --corner tt --samples
0` gives 1.2583 V from the schematic.

The row rectifier_drop asks for 1.23 V, the regulator's 1.152 V plus its 0.08 V dropout at slow_cold.
Both columns miss it at slow_cold, as doc/notes/rectifier-slow-cold.md found for the schematic.
