# vref spike when the core starts

With the ramp current compensated (see the note on vref high while vrect ramps), vref still spikes at the moment the core starts. The kick (M8) holds pgate down until M2 has charged ngate, which carries the gates of all nine units of the pair. By then the core current is about five times its final value (950 nA against 188 nA at tt in a scratch ramp run). M10 is still off because zero is at 0 V, so all of M4's current goes through M11 into the copy, and M15 puts up to 2 uA into the output string. The converter loop then rings at about 3 MHz before it settles.

The startup bench (`signoff sim signoff/binharv.toml startup --corner CORNER --samples 0`, schematic) prints the output's overshoot as overshoot_pct, which the row startup_overshoot holds to 5%. With the landed bh_pass the figures are:

| corner | range12 = 0 | range12 = 1 | vref above final at the output peak |
|---|---|---|---|
| tt | 0.001% | 0.003% | 0% |
| slow_cold | 0.02% | 0.001% | 0% |
| fast_hot | 10.5% | 11.4% | 5.3% and 5.8% |

The last column comes from a scratch copy of the startup deck with a print of v(xreg.vref) added. At fast_hot about half of the overshoot is the reference's and the rest comes from the start-up paths of bh_pass. Before this work the same column read 11.5% and 13.8% at fast_hot and 11.6% and 16.0% at tt.

Every change that removed the spike at fast_hot also delayed the start at slow_cold, where the core starts late (vrect near 1.1 V) and the copy node has to slew 0.78 V on about 0.1 uA. The attempts, each from scratch copies of the startup deck unless stated:

- A capacitor on zero (100 or 300 fF) raised the converter's phase margin, but vref copies the current into zero, so its charging current showed up in vref: 24.7% and 42.9% peak at tt in a 2 us ramp test.
- A Miller capacitor from zero to copy (10 to 100 fF) gave 20.5% to 25.3% in the same test.
- A low-pass filter on the gate of M15 (100 kOhm rhigh, 1 pF to vrect) removed the spike in a 2 us ramp test, but vref then took 5.3 us at tt and had not settled at slow_cold after 10 us. With a 1 MOhm filter resistor, its substrate capacitance made vref lag by 38% during a 0.85 V/us ramp.
- The kick into ngate instead of gnd (source of M8 on ngate) gave no spike at tt and fast_hot in a 2 us ramp test, but the body effect stopped M8 with ngate at 0.42 V at slow_cold, and vref settled after 9.3 us.
- A weaker kick (M8 0.5 by 4 um): fast_hot 7.5% and 5.0%, slow_cold startup_settle 4.8 us.
- The kick with a 1 MOhm source resistor: fast_hot 4.7% and 2.5%, slow_cold startup_settle 5.6 us.
- The output string doubled with M15 halved, so that the string's own RC filters vref: fast_hot 1.9% and 1.6%, slow_cold reference_startup 5.5 us and 5.8 us.
- Larger copy units (49 um2): fast_hot 3.4% and 1.0%, slow_cold reference_startup 6.3 us.

We kept the landed kick and 20 um2 copy units, which leave slow_cold startup_settle at 4.6 us against 5 us. A kick that is strong at slow_cold and weak at fast_hot, or a pair with less gate area on ngate, would be the next step.
