# Reset by the tag's own load

A tag's logic draws its current once it leaves reset. With that load the reset block asserts reset
again, so the tag never runs. Two benches now show it:

- The power-up bench (benches/powerup.sp) starts the whole circuit from empty capacitors with the
  carrier on at the drive that gives 4.2 Vpp at the pins at 40 uA, in the 1.2 V range, and draws the
  40 uA only while rst_n is released. It counts the falls of rst_n after the first release
  (powerup_no_reset).
- The step bench has a second profile that steps the load from 0 to 40 uA and back behind 7 kOhm, the
  rectifier's output resistance near 40 uA at tt. step_no_reset takes the longest time with reset
  asserted after any step, up or down, in both profiles.

In a run of the power-up deck at tt to 6 us with ngspice, at the sign-off's time-step control
(schematic of bh_vref, bh_por and bh_rect, the other cells extracted), rst_n is released at 3.08 us
with vout at 1.19 V. The load pulls vout to 1.06 V 0.2 us later, vrect falls from 1.44 to 1.32 V, the
still node of the slope detector drops and rst_n falls at 3.38 us. The delay releases it again at
4.89 us, with vout at 1.25 V (4.4% above its final value, since the output overshoots while reset is
held), and the same happens at 5.21 us.

A cycle of the carrier costs about 0.3 s of CPU in the whole circuit, so the bench stops 1 us after
the first release and runs with ngspice's trtol at 50, and powerup_no_reset runs at tt alone. From
`signoff sim signoff/binharv.toml powerup --corner tt --samples 0` it released reset at 3.081 us,
5 ns later than the run above, counted one fall and took 540 s of CPU.

`signoff sim signoff/binharv.toml step --corner tt,slow_cold,fast_hot --samples 0 -j 5` gives the
time with reset asserted after the step up. After the step down it is 0 us everywhere.

| corner | 20 to 40 uA, 34 kOhm, 1.0 and 1.2 V ranges | 0 to 40 uA, 7 kOhm, 1.0 and 1.2 V ranges |
|---|---|---|
| tt | 12.6 and 12.4 us | 6.0 and 5.7 us |
| slow_cold | 24.5 and 23.9 us | 11.7 and 11.0 us |
| fast_hot | 6.5 and 5.9 us | 2.9 and 2.8 us |

## Why the reset block cannot tell a load step from a carrier loss

Reset must assert on a carrier loss before vout is 10% low (reset_carrier_loss), and today the slope
detector does that, 0.1 us after the cut. A load step looks the same on both nodes the reset block
sees, and it is worse on vout:

- vrect. On the step from 0 to 40 uA behind 7 kOhm at tt the storage capacitor falls at up to 3.7 V/us
  (schematic of bh_pass), while a carrier loss at 40 uA falls at 0.7 V/us at slow_cold, where the
  output is in dropout, to 4.0 V/us at fast_hot.
- vout. The same step dips vout 18% at tt with bh_pass extracted (14% on its schematic), most of it in
  the first 0.4 us. A carrier loss at 40 uA takes vout 3.5% low after 0.1 us and 8.5% low after 0.2 us,
  with vrect still 0.33 V above vout.
- The comparator reads fpor against vref, and vref sags 3 to 4.4% with vrect in both cases. On the
  step that keeps the relative dip below the 6% of the reset tap, but on the loss it hides the
  output's fall until vout is about 10% low.

The drop on a carrier loss comes from the pass device, not from the reference. With the amplifier and
the pass device fed from an ideal copy of vref held from 14.9 us, the output fell exactly as before
(1.103 V after 0.2 us). The pass device runs in weak inversion at 40 uA, and the gate follows about 90%
of the fall of vrect, so Vsg shrinks by 27 mV in 0.2 us and the current falls from 40 to 18 uA.

So every condition that catches the loss in time also catches the step. The regulator has to hold vout
on both before the reset block can be mended: the step's dip must stay well inside the 6% of the reset
tap, and the gate must follow a falling vrect to within about 10 mV until the output reaches dropout.

## Attempts

Each attempt ran with `signoff sim signoff/binharv.toml step startup --samples 0` on a scratch copy
of the netlists. Attempt 1 ran at the three corners with bh_pass extracted, attempt 2 at tt with every
cell from its schematic (`--schematic`), and attempt 3 only in the carrier-loss profile of a copy of
the startup deck at tt, from the schematic.

| attempt | step_no_reset | reset_carrier_loss | other rows |
|---|---|---|---|
| 1. Slope detector qualified by headroom in bh_por: clear rises on a falling vrect only while vrect is within about 50 mV of vout (a PMOS pair, one diode on vout, the other on vrect against four times its current) | 0 us in 10 of 12 runs, 3.1 us at slow_cold in the 1.0 V range from no load | 27.5% at tt and 70.9% at slow_cold, both at 40 uA in the 1.0 V range; 6.9% at slow_cold in the 1.2 V range, where the output is in dropout | every other reset, start-up and step row as before |
| 2. Attempt 1 with a feed-forward in bh_pass: 1 pF from vrect into a common-gate NMOS, mirrored 12.8 times onto the gate, so that the gate follows a falling vrect | 2.5 us at tt | 26.5% at tt | step_ringing 5 at tt |
| 3. Attempt 1 with the gate tied harder to vrect: the ramp capacitor three and four times larger (24 and 32 pF), or 4 or 8 pF from vrect to the gate | not run | 18.9% to 24.1% at tt, 40 uA, 1.2 V range | not run |

The feed-forward of attempt 2 was not armed in the carrier-loss profile: the 2 us ramp lifts the
common-gate source through its capacitor, and the quarter-unit sink had brought it only to 0.82 V of
its 0.45 V rest by 15 us. In the step bench, where it was armed, it took away the damping that a
falling vrect gives the pass current and the output rang. None of the three is kept, and bh_pass and
bh_por are unchanged. step_no_reset and powerup_no_reset stay open in signoff/pending with the figures
above.

The next step is a gate drive that holds the pass device's Vsg while vrect falls at up to 4 V/us and
cuts the dip of a step from no load below about 5%, with the qualified slope detector of attempt 1 on
top. bh_pass is drawn, so the change comes with its layout.
