# Reset held at slow_cold in the 1.0 V range from RF-on

In the 1.0 V range at the bottom of its input, 3.6 Vpp at the pins and 20 uA, the output reaches its
window at slow_cold but the tag is never released from reset.

## The bench

`make powerup-drawn` runs benches/powerup.sp through the command bench powerup_drawn
(benches/powerup_drawn.tcl) at tt, slow_cold and fast_hot at once, one ngspice thread each, and writes
doc/powerup_drawn.rst from what each run printed, failures too. It is the whole circuit with the
extracted netlist of the drawn rectifier and its wells in place of its schematic, which the sign-off
cannot simulate (bh_rect:spec:rectifier_drop), from empty capacitors and RF-on at the drive that gives
3.6 Vpp at the pins, in the 1.0 V range with 20 uA drawn from the start and each corner's trim code
from the regulation bench's search (5, 8 and 10). The fit of benches/drive.inc is made on the
rectifier's schematic. With the drawn cell, the RF point at that drive settled at 3.26 to 3.34 Vpp at
the pins, and power-ups from RF-on at that drive left vrect near 0.8 V at 30 us at slow_cold and
fast_hot, with reset held. So the bench first runs the RF
steady-state point of benches/rf_point.inc on the same circuit, which corrects the drive until the
pins settle at 3.6 Vpp (an emf of 0.92 V at slow_cold, 0.96 V at tt and 1.02 V at fast_hot, against
0.80, 0.83 and 0.87 V from the fit), and powers up from RF-on with that drive. A run stops 1 us after
rst_n first rises through 0.6 V, or at 30 us. A run that is never released takes about an hour and a
half of CPU, so the bench stays outside CI, and no row judges it.

## The fault

With the reset block before this repair:

`make powerup-drawn` (doc/powerup_drawn.rst as first written):

| corner | trim code | drive (emf) | released at | vout at the end | vrect at the end |
|---|---|---|---|---|---|
| slow_cold | 5 | 0.920 V | never, in 30 us | 0.9637 V | 0.9749 V |
| tt | 8 | 0.965 V | 6.15 us | 0.9863 V | 1.017 V |
| fast_hot | 10 | 1.020 V | 3.47 us | 1.0067 V | 1.054 V |

At slow_cold the output is in its window at 30 us, but rst_n is low.

## Cause

The headroom detector (M12 with R1 to R5 and the sink M13 and M14, M15 against the stack M16 to M19)
read ready on a slow rise at 0.989 V of vrect at slow_cold, 0.970 V at tt and 0.988 V at fast_hot (10
ms ramp of vrect on bh_reg at no load, in a scratch deck). The drawn rectifier leaves 0.978 V at
slow_cold at 3.6 Vpp and 20 uA, and the regulator's inrush first pulls vrect to about 0.83 V, so
`ready` starts from zero and then stays below its threshold. Mismatch sample 4 at tt, which holds
reset at its RF point in the regulation bench (vout_10_mismatch), is the same detector with its
threshold at 1.075 V.

## Not yet repaired

Until bh_por is mended, the README says beside vout_10 that reset is not released there.
