# Pass device layout

bh_pass is drawn by layout/bh_pass.tcl with the kit's Magic generators, at the schematic's sizes. It
covers 28,725 um2 (225 x 128 um), of which the two capacitor arrays take about 13,900 um2.

## Placement

Every transistor sits in its own guard ring, in one row along the bottom of the cell: the NMOS devices
at the left, then the PMOS group with the 32-finger pass device MP at its right end. Rings are 2 um
apart, centre line to centre line. One n-well covers the whole PMOS group, and a metal1 strap under each
group joins its rings (gnd and vrect).

Above the row runs a channel of sixteen metal3 tracks, one per net, with vrect and vout 1.2 um wide and
the rest 0.5 um. Each drain, source and gate leaves its device upwards on metal2 and drops a via2 onto
its own track, so the channel also joins the fingers of the multi-finger devices. Gates are contacted at
both ends of the poly and wired from the top. A source on the ring's own net is tied to the ring: by
metal1 to the side for a single finger, and by metal2 down to a via row on the ring for several fingers.
The gate is the top track, because the nulling resistor's line comes down into the channel from above
and must not cross a device's line.

Cc (bottom plate on vout) is at the left and Cr (top plate on vrect) at the right, 8 um apart, their
bottoms on one line above the channel. In the gap, Cc's TopMetal1 and Cr's Metal5 overlap and meet
through TopVia1 to form zc. RZ stands in the same gap. Its top pad climbs to that Metal5 through via2 to
via4, and its bottom pad drops to the gate track. A Metal5 tab under Cc and a TopMetal1 tab over a
Metal5 island under Cr carry vout and vrect down to their tracks on metal4.

| port | layer | place |
|---|---|---|
| vrect, gate, vout, fb, vref, nbias | metal3 | left end of the net's track |
| gnd | metal1 | left end of the NMOS ring strap |

## Results

`signoff run signoff/bh_pass.toml -j 2` ends SIGNOFF PASS, with no DRC violation and an LVS match of 34
devices and 7 ports. The extracted cell carries 695 fF of wiring capacitance.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| pass_dropout, vrect minus vout at 40 uA with the gate at gnd | at most 80 mV | 1.41 mV | 2.29 mV | 1.15 mV |

Only capacitance is extracted, so the row sees the device and not the wiring. By hand, the vout track
from the pass device to the port's end is about 140 squares of metal3, well under 1 mV at 40 uA.

## In the whole regulator

We ran the whole regulator once at tt with the drawn cell, by adding bh_pass's layout key to
signoff/binharv.toml, and compared it with the schematic before and after its wire loads were removed.
Each figure is from `signoff sim signoff/binharv.toml BENCH --corner tt --samples 0 -j 2`.

| row | schematic with wire loads | schematic without | drawn bh_pass |
|---|---|---|---|
| function_typical | 1.19935 V | 1.19938 V | 1.19929 V |
| function_drift | 0.415 mV | 0.431 mV | 0.383 mV |
| untrimmed_error | 0.0545% | 0.0519% | 0.0591% |
| phase_margin | 72.05 to 88.33 deg | 72.07 to 88.35 deg | 71.39 to 87.96 deg |
| step_ringing, 1.0 V and 1.2 V ranges | 1 and 1 | 1 and 1 | 14 and 8 (fails, at most 1) |
| step_settle, 1.0 V and 1.2 V ranges | 10.80 and 11.35 us | 10.79 and 11.34 us | 10.74 and 11.41 us |

The loop and the DC figures barely move, but the load step from 40 uA down to 20 uA now rings. vout
rises 10% above its final value, the pull-up fires, and vout then swings between 0.958 V and 1.103 V
with a period of about 0.45 us for some 4 us, while the gate jumps between 1.11 V and 1.84 V (the step
bench's deck from that run at range12=0, rerun by ngspice with vout, the gate, up2 and up3 written out).
This is the relaxation of the pull-up described in the note on load steps in regulation (Size of the
step). The same run at the other corners (`--corner slow_cold`, `--corner fast_hot`) gives 18 and 10
crossings at slow_cold and 4 and 2 at fast_hot, in the 1.0 V and 1.2 V ranges.

To find the cause, we put the extracted netlist in place of build/netlist/bh_pass.spice, removed groups
of its wiring capacitors and ran `signoff sim signoff/binharv.toml step --corner tt --samples 0 --at
range12=0` on each.

| wiring capacitance kept | crossings after the step down |
|---|---|
| all | 14 |
| none | 0 |
| only on sbd, dn1 and dn2 (pull-down path) | 0 |
| only on sbu, up1 to up5 and uq1 (pull-up path) | 14 |
| all but that on up2 | 0 |
| all, with up2's 35 fF scaled to 30% | 12 |
| all, with up2's 35 fF scaled to 15% | 10 |

The pull-up's threshold node up2 (MU2 against MU3, driving the MU4 and MU8 switches) rings with about
5 fF of wiring. Its track now runs 55 um, from MU3 to MU2 at the start of the PMOS group. A tighter
placement would cut the 35 fF, but hardly below the 5 fF at which it still rings, so the fix belongs in
the circuit rather than in this layout.

## Faster release of up2

up2 is pulled up by MU2 with the mirrored current of MFU and released only by MU3's one unit of bias
current less what MFU still carries at balance, so each fire of the pull-up ends late by about
C(up2)/I(MU3), and the late end sets off the next undershoot. We tried each change on the extracted
netlist with the step bench's deck at tt in the 1.0 V range (crossings after the step down, 14 before),
and the promising ones also with the startup bench's decks at fast_hot (2 us ramp, 1.0 V range) and at
tt (carrier lost and back, no load, 1.2 V range):

| change | crossings | overshoot, fast_hot | carrier return, tt |
|---|---|---|---|
| none, schematic with wire loads | 1 | 9.0% | 4.3% |
| none, drawn | 14 | 10.5% | 2.9% |
| MU3 two units, tail (MB4 to MB7) twice | 12 | | |
| MU3 two units alone, threshold out to about 7% | 0 | 19.4% | 5.2% |
| MU3 four units, tail four times | 0 | | iq 10.5 uA at tt |
| MU3 four units, MU2 four times MU1 | 4 | | |
| MU3 two units, MVU 4 um | 2 | 14.2% | 4.5% |
| MU3 three units, MVU 1.34 um | 0 | 15.9% | 12.1% |
| MU9 half as wide, less pull-down on vout | 14 | | |

Every change that releases up2 faster ends the pull-up's action early in the start-up as well, and the
start-up overshoot, already over its 5% at fast_hot, grows by 4 to 9 points. A smaller MVU also takes
bleed current off vout. The last sizing passed step_ringing at every corner of the whole circuit (0 to
1 crossings) but failed reset_carrier_return at 12.1%, so none of these is kept. The step bench
figures are from `signoff sim signoff/binharv.toml step --samples 0` and the start-up figures from the
decks of `signoff sim signoff/binharv.toml startup --samples 0`, each rerun by ngspice on an edited
copy of the extracted netlist.

## Diode load on up2

Written out, the ringing is not a train of full fires. After the step down, vout sits about 3% high
while the amplifier slews the gate, and up2 hovers between 0.44 and 0.74 V, around the threshold of MU4
and MU8. There the pull-up is a second, fast regulation loop (fb, MFU, the MU1 mirror, up2, MU4 and MU7
to the gate, MU8 on vout), whose gain is set by the high impedance of up2 against MU3, and the wiring
on up2 leaves it without margin. Shutting the pull-up off once reset is released does not help, because
the step itself trips the reset block's slope detector (vrect rises by about 0.3 V/us) and turns the
pull-up back on (8 crossings).

A diode-connected NMOS on up2 (MU10) turns the threshold node into the input of a current mirror, so the
pull-up acts in proportion to the excess of MU2 over MU3 near its threshold. In series with it, one
nbias unit (MU11) limits the diode's current, so a large excess (fb far above vref, as in the start-up
while vref is still low) still drives up2 to the rail as before. Both were tried on the extracted
netlist, as above, and then drawn. For the drawn cells the table gives the worst figure of the whole
bench (all corners and ranges) rather than the one deck:

| change | crossings | overshoot, fast_hot | carrier return |
|---|---|---|---|
| none, drawn | 14 | 10.5% | 2.9% |
| diode 1u/0.5u on up2 | 0 | 14.8% | 32.1% |
| diode 1u/2u | 0 | 11.4% | 19.3% |
| diode 1u/8u | 0 | 11.1% | 8.3% |
| diode 1u/6u, no limit, drawn | 0 to 1 at every corner | 11.0% | 9.7% (row) |
| diode 1u/6u with a one-unit limit, drawn | 0 to 2 | 11.2% | 6.6% (row) |
| diode 1u/4u with a one-unit limit, drawn (kept) | 0 at every corner | 11.3% | 6.8% (row) |

Without the limit the pull-up is weaker in the start-up and in the return of the carrier, and
reset_carrier_return came within 0.4 points of its limit. The kept sizing adds two small devices and one
track, and takes no quiescent current, since up2 sits at about 40 mV at balance. Its figures, with the smaller capacitors
of the next section, are from `signoff sim signoff/binharv.toml BENCH --samples 0 -j 4` on the drawn
cell:

Before is the CI run of commit 11ef8f0.

| row | limit | before | with MU10 and MU11 |
|---|---|---|---|
| step_ringing | at most 1 | 2 to 18 | 0 at every corner and range |
| step_settle | at most 20 us | 14.75 us | 11.13 us |
| regulation_still | at most 5 mV | 735 mV (fast_hot, 40 uA, 1.2 V range) | 0.86 mV |
| phase_margin | at least 50 deg | 68.7 deg | 63.6 deg |
| startup_overshoot | at most 5% | 10.5% | 11.3% (open) |
| reset_carrier_return | at most 10% | 6.6% | 6.8% |
| reference_startup | at most 5 us | 4.25 us | 4.61 us |

The limit cycle that the quiescent bench saw at fast_hot with 40 uA in the 1.2 V range had the same
cause and is gone.

## Faults found on the way

Each was found by `signoff run signoff/bh_pass.toml -j 2 --only drc,lvs`.

- **Gate poly too close to the ring's implant.** We first drew the gates with a contact at the top
  only. The generator then leaves the poly's lower end too near the guard ring, and the deck reported
  39 PFET gates under pSD.i and pSD.i1 and 40 NFET gates under pSD.j and pSD.j1. Both ends are now
  contacted, as in the generator's default, and only the top one is wired.
- **Capacitors above the largest MIM.** One MIM may not exceed 5625 um2 (MIM.g), and Cc was
  13,456 um2 and Cr 6,659 um2 when the cell was first drawn. Each is a 2 x 2 array of plates of half
  the side (now 46.4 um and 36.5 um, for 8,612 and 5,329 um2), with Metal5 and TopMetal1 filled across
  it as in bh_cstore. LVS merges the four plates by area, so the schematic keeps its one device. The
  array doubles the plate perimeter, which adds about 0.4% to Cc.
- **Short gate pads under the metal1 minimum area.** With both ends contacted, the lower pad of a
  0.5 um gate is 0.074 um2 against the 0.09 um2 of M1.d (38 pads). The script draws each such pad
  0.7 um long, which keeps neighbouring fingers of MP apart.
- **Long gate pads beside a wide ring line.** The 4 um and 8 um gates (nine devices) gave M1.e, which
  asks for 0.22 um beside a wide line over a run of more than 1 um, against 0.21 um here. The ring's
  lower side was wide in two ways: the via row that the multi-finger devices need, and the group's strap
  painted onto the ring. Single-finger devices now have no via row, and the strap lies 0.6 um below the
  rings and reaches each through a foot at its lower-left corner.
- **Short source column under the metal2 minimum area.** MD4 is 0.5 um wide, so the metal2 on its gnd
  column was 0.088 um2 against the 0.144 um2 of M2.d. A column tied to the side now has its metal2
  drawn down to 0.2 um above the ring's centre line.

The wire loads C1 to C3 were removed from cells/bh_pass.sch, since the extraction now carries the
wiring.
