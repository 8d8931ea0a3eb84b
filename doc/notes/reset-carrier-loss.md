# Reset on a carrier loss

When the reader's carrier stops, the rectifier stops feeding vrect and the storage capacitor discharges into the regulator and its load. We first asserted reset only through the fpor comparator and the headroom detector. That was far too late. With the rectifier's current cut (profile 3 of the startup bench), the first reset block let rst_n fall only with vout 26.8% low at tt, 40 uA and the 1.2 V range, 0.66 us after the cut, while the output was already 10% low after 0.22 us. At no load it fell with vout 16.0% low. These figures are from the schematic, with `signoff sim signoff/binharv.toml startup --corner tt --samples 0 -j 2 --at profile=3`. In a scratch copy of the same profile at slow_cold, in the 1.2 V range with 40 uA, rst_n fell with vout 74.9% low.

Two effects hide the loss from the comparator. vref follows the slope of vrect (it sags 8% while vrect falls by 0.18 V in 0.2 us), the loop follows vref and fpor follows the loop, so fpor and vref fall together. At no load the amplifier cannot slew the gate down as fast as vrect falls, so the pass device turns off and vout falls while vrect is still 0.5 V above it. A detector of vrect against vout plus the dropout would therefore be late as well, and at slow_cold it would not work at all, since vrect sits only 20 mV above vout at 40 uA in steady state.

## Slope detector

The reset block now watches the slope of vrect. A PMOS diode (M33) carries a quarter nbias unit (Ib) into a 1 pF capacitor (C6), so sense follows vrect one Vsg below it and lags any fast change. Two copies read the diode current:

| signal | copy | sink | trips when |
|---|---|---|---|
| still | M35, 16 units (8 Ib) | M36, one nbias unit (4 Ib) | the diode current falls below Ib/2, vrect falling faster than about 0.03 V/us at tt |
| rise | M37, one unit (Ib/2) | M38, two quarter units (2 Ib) | the diode current rises above 4 Ib, vrect rising faster than about 0.17 V/us at tt |

still raises clear, which pulls rst_n low through M31 and empties the delay capacitor through M22. A fall of vrect faster than the threshold therefore asserts reset at once, and reset is released again only after the slope has passed and the full delay has run. rise only empties the delay capacitor, through M46 and M47, and only while hold is high, so a rising vrect restarts the delay but never asserts a released reset (doc/notes/reset-load-step.md). The slow fade of the startup bench (6 mV/us at most) stays well below the falling threshold. The carrier ripple does not trip it either: in the RF run of the function bench at tt (4.2 Vpp, 40 uA, schematic), repeated with ngspice on a copy of its deck that also saves rst_n and clear, rst_n stays above 1.189 V over all 300 cycles and clear below 1 mV.

The speed is set by the still node, which must fall by about |Vtp| below vrect before M42 pulls clear up. M35 sits in triode while vrect is steady, so its channel capacitance loads that node, and we made its units short (0.5/0.5 um) to keep it small. The sink is a full nbias unit for the same reason, which brings the reset block's share of the quiescent current from 0.48 uA to 0.61 uA at tt.

## Attempts

The output drop when rst_n fell, in a scratch copy of the carrier-loss profile run with ngspice on the schematic (cut at 20 us):

| still node | tt, 40 uA | slow_cold, 1.2 V range, 40 uA |
|---|---|---|
| copy 2u/4u, quarter-unit sink | 13.7% to 16.1% | not run |
| copy 1u/2u, smaller inputs on the clear gate | 8.8% to 10.3% | not run |
| copy 2u/1u of a 2u/4u diode, half-unit sink | 7.9% to 9.3% | not run |
| 8 units of 0.5/1 um, half-unit sink | 5.1% to 6.1% | 9.5% |
| 8 units of 0.5/0.5 um, half-unit sink | not run | 8.2% |
| 16 units of 0.5/0.5 um, one-unit sink (kept) | 3.0% to 3.5% | 6.4% |

The still node keeps a factor of two in current between its copy and its sink in steady state. In ten mismatch samples at tt in both ranges (`signoff sim signoff/binharv.toml startup --corner tt --samples 10 -j 2 --at profile=0`, schematic) every run released, with a worst release error of 3.2%.

The copy and the diode must be made of the same unit device. Copies of another length or width fell well short of their W/L ratio (about 1.5 instead of 4 for a 4u/1u copy of a 1u/1u diode) and left the still node with almost no margin.

## Result

From the schematic, `signoff sim signoff/binharv.toml startup --corner CORNER --samples 0 -j 2` with the carrier-loss profile (profile 3: feed cut at 15 us, back from 30 us), the output drop when reset asserts (loss_error_pct) and the worst release error over the whole run (release_error_pct):

| corner | loss_error_pct | release_error_pct |
|---|---|---|
| tt | 3.6% (1.0 V range, 40 uA) | 3.3% |
| slow_cold | 6.5% (1.2 V range, 40 uA) | 6.3% |
| fast_hot | 3.4% (1.0 V range, 40 uA) | 3.6% |

At 40 uA reset asserts 0.1 to 0.15 us after the cut, and at no load, where vrect falls more slowly, after 0.2 to 0.5 us with vout at most 1.5% low. The worst case is slow_cold in the 1.2 V range, where the output is already close to dropout and falls as fast as vrect.
