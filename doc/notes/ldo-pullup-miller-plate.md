# Pull-up on the Miller plate

To stop the ringing after reset release, we connected the pull-up (MU7) to zc instead of the gate and halved MU9 to 28 um, so the pull-up charged Cc and the drain from vout took half of its current. Every start-up case at fast_hot then met its limit (at most 9.2%), and the no-load case in the 1.0 V range converged.

At tt with no load, the pull-up then held zc at vrect for about 1 us. Once it let go, the gate came down only at the amplifier's slew rate (1 uA into 20 pF), and vout fell 12% to 14% below its target before the gate pull-down caught it. The loop bench's operating point also failed at tt in the 1.0 V range with no load. We reverted the change.
