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
ms ramp of vrect on bh_reg at no load, in a scratch deck). The drawn rectifier leaves 0.975 V at
slow_cold at 3.6 Vpp and 20 uA (vrect at 30 us in the run above), so `ready` stays below its
threshold. Mismatch sample 4 at tt, which holds
reset at its RF point in the regulation bench (vout_10_mismatch), is the same detector with its
threshold at 1.075 V.

## Attempts

The threshold has a window. In the 1.0 V range vout follows vrect in dropout, so reset must not be
released before vrect is above about 0.92 V, or the output would be more than 10% below its final
value on a slow ramp; and it must be released at 0.978 V at slow_cold, with room for mismatch.

1. Segments of 186 um in R1 to R5 in place of 310 um (earlier, doc/notes/reset-headroom-detector.md):
   threshold 0.845 V at tt, and four slow-ramp rows failed. Not kept.
2. Segments of 270 um: thresholds 0.957 V at slow_cold, 0.930 V at tt and 0.935 V at fast_hot, with
   every startup row met, but reset_fade at 9.77% at slow_cold in the 1.0 V range (`signoff sim
   signoff/binharv.toml startup --corner tt,slow_cold,fast_hot --samples 0 -j 5`), since `ready`, with
   C1 at 3 by 3 um charged by a few nanoamps, fell 16 mV late on the fade.
3. Segments of 270 um and C1 at 1 by 1 um, kept, with the reference check of
   doc/notes/reset-slow-return.md that holds `ready` low until vref is up. On the fade at tt `ready`
   now falls at 0.922 V in place of 0.914 V, and reset_fade is 9.0% at worst.

## Results

`make powerup-drawn` on the repaired block (doc/powerup_drawn.rst) releases reset at every corner,
with vout within 4% of 1.0 V 1 us after the release:

| corner | trim code | released at | vout 1 us later | vrect 1 us later |
|---|---|---|---|---|
| slow_cold | 5 | 11.84 us | 0.9608 V | 0.9756 V |
| tt | 8 | 5.09 us | 0.9826 V | 1.016 V |
| fast_hot | 10 | 2.82 us | 1.0044 V | 1.052 V |

At slow_cold vout is 0.8 mV above the bottom of its window 1 us after the release; the bench stops
there and does not show the value it settles to.
Mismatch sample 4 at tt now trims to code 7 and regulates at 0.9932 V with reset released
(doc/notes/reset-headroom-detector.md). The startup rows, the loop, quiescent and step benches and the
RF points of the 1.0 V range at 3.6 Vpp hold at each corner where they held (`signoff sim
signoff/binharv.toml BENCH --corner tt,slow_cold,fast_hot --samples 0`); iq at tt rises from 6.96 to
7.17 uA with the reference check's pull-up.
