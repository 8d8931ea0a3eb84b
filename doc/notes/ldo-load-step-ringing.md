# Ringing after a load step in regulation

The loop bench linearises at balance, where the start-up paths of bh_pass pass no current, so it cannot see them. The step bench (benches/step.sp) feeds bh_reg from a source behind the rectifier's 34 kOhm, with bh_cstore on vrect, and steps the load from 4 uA to 40 uA and back with 30 ns edges. The source is set so that vrect sits at vdd under the heavy load. It counts how often vout crosses its final value by more than 1% after each step, and how long it takes to stay within 1%.

We hold the count to one, because a loop with 50 degrees of margin overshoots once and a second crossing is ringing. Settling is held to 20 us, three closed-loop time constants at the slowest crossover (24 kHz at slow_cold on the loop bench).

The first runs, from the schematic with the pass device, diodes and amplifier pair of the 1.0 V range fix:

| corner | range | crossings up / down | settling up / down |
|---|---|---|---|
| tt | 1.0 V | 4 / 1 | 14.3 / 11.7 us |
| tt | 1.2 V | 4 / 1 | 15.4 / 12.5 us |
| slow_cold | 1.0 V | 6 / 1 | 18.9 / 13.4 us |
| slow_cold | 1.2 V | 10 / 1 | 22.0 / 14.6 us |
| fast_hot | 1.0 V | 2 / 1 | 10.2 / 9.8 us |
| fast_hot | 1.2 V | 2 / 1 | 10.9 / 10.3 us |

Each line is `signoff sim signoff/binharv.toml step --corner CORNER --samples 0 -j 2`.

On the step up, vrect falls by 1.2 V in about a microsecond and vref dips with it (0.80 V against 0.90 V at tt), so vout falls 20% and the gate pull-down takes over. Once vrect recovers, the pull-up and the pull-down take turns. On the step down at tt the gate jumps between 1.2 V and 2.0 V every 300 ns for about a microsecond, which is the relaxation of the pull-up behind RZ seen on the slow start-up ramp. Both rows stay missed until the start-up paths act only during start-up (doc/notes/ldo-slow-ramp-recovery.md).
