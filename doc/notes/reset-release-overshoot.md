# Reset released on a high output

At fast_hot with the 2 us ramp, the first reset block released at 2.3 us with vout 7.7% above its final value (1.0 V range, 40 uA), and on the slow ramp (profile 1) the worst distance after release was 13.8%. These figures are from the schematic, with `signoff sim signoff/binharv.toml startup --corner fast_hot --samples 0 -j 2`. The delay started as soon as the headroom detector read ready, which happens near 1.0 V in the middle of the ramp, and the only other condition was fpor above vref. During the ramp vref itself is up to 16% high, because the reference follows the slope of vrect, so that comparison passes on an output that is still far too high.

The delay is now counted from the moment vrect stops moving. The rise output of the slope detector (see the note on the carrier loss) holds the delay capacitor empty while vrect rises faster than about 0.17 V/us at tt, which covers the 2 us ramp (0.85 V/us at tt) and the ringing that follows it at fast_hot. The fpor comparator also drives clear, so any moment with fpor below vref restarts the delay. Because the delay now starts after the ramp, we halved C2 (from 29 by 29 um to 20.5 by 20.5 um), which keeps the release near 4 us at tt. At slow_cold the release comes 6.5 to 7.7 us after the start of the ramp, later than the 4.5 us of the start-up budget, because vout approaches its final value slowly from dropout there and the comparator waits for it.

From the schematic, `signoff sim signoff/binharv.toml startup --corner CORNER --samples 0 -j 2`:

| corner | reset_release | reset_release_no_load | reset_slow_ramp | release_us, 2 us ramp |
|---|---|---|---|---|
| tt | 2.4% | 0.2% | 3.0% | 3.6 to 4.1 |
| slow_cold | 1.6% | 1.7% | 2.3% | 6.5 to 7.7 |
| fast_hot | 3.4% | 1.8% | 3.4% | 2.9 to 3.0 |

The output still overshoots by up to 20% during the ramp, while reset is asserted. That overshoot comes from the reference and the pass device's start-up paths and is not judged by a row of the reset block.
