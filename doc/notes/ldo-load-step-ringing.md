# Load steps in regulation

The loop bench linearises at balance, where the start-up paths of bh_pass pass no current, so it cannot see them. The step bench (benches/step.sp) feeds bh_reg from a source behind the rectifier's 34 kOhm, with bh_cstore on vrect, and steps the load from 20 uA to 40 uA and back with 30 ns edges. The source is set so that vrect sits at vdd under the heavy load. The bench counts how often vout crosses its final value by more than 1% after each step, starting once vout has passed that value, and measures how long it takes to stay within 1%.

We hold the count to one, because a loop with 50 degrees of margin overshoots once and a second crossing is ringing. Settling is held to 20 us. The slowest crossover (29 kHz at slow_cold) takes a 4% error to 1% in about 8 us, and vrect moves with the storage time constant of about 1 us on top.

## Size of the step

The first version stepped between 4 uA and 40 uA. The 34 kOhm is the rectifier's slope near full load, and with it the light load lifted vrect by 1.2 V (to 2.96 V at tt). On the step up, vrect then fell by 1.2 V in about a microsecond, vref dipped with it (0.80 V against 0.90 V at tt) and vout fell 20%. On the step down at tt, with the narrower amplifier pair of an earlier attempt at the 1.0 V range, the gate jumped between 1.2 V and 2.0 V every 300 ns for about a microsecond, the relaxation of the pull-up behind RZ that the slow start-up ramp also shows. The bench then mostly measured the reference's response to a fast swing of vrect that a real rectifier does not make, so the step now stays between half and full load, where the 34 kOhm holds.

## Results

From the schematic, `signoff sim signoff/binharv.toml step --corner CORNER --samples 0 -j 2`:

| corner | range | crossings up / down | settling up / down |
|---|---|---|---|
| tt | 1.0 V | 1 / 0 | 11.3 / 10.6 us |
| tt | 1.2 V | 1 / 0 | 11.8 / 11.2 us |
| slow_cold | 1.0 V | 1 / 0 | 13.7 / 13.3 us |
| slow_cold | 1.2 V | 1 / 0 | 14.2 / 14.2 us |
| fast_hot | 1.0 V | 1 / 0 | 8.2 / 8.2 us |
| fast_hot | 1.2 V | 1 / 0 | 8.6 / 8.5 us |

At slow_cold the step up still takes vout 13% low for about 3 us, because vrect falls by 0.8 V and the gate must follow it down through Cc while vref dips by 8%. The gate pull-down carries it, and vout then overshoots once by 1.3%.

A pull-up that drives the Miller plate instead of the gate (doc/notes/ldo-slow-ramp-recovery.md) settles the start-up better, but on this bench it crossed the final value 4 to 12 times after the step down at every corner, so the row does catch a start-up path that rings in regulation.
