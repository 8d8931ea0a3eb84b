# Output ringing after reset release at fast_hot

At fast_hot, vout rings by 7% to 14% after rst_n releases. The worst case is the slow ramp in the 1.2 V range (13.8% against a limit of 10%). With an earlier version of the reset block, the no-load ramp in the 1.0 V range also stopped with "timestep too small" on vrect at 2.25 us. It now converges at 6.3%, but small changes in either block bring the failure back. The waveforms show a relaxation at about 8 MHz, in which the pull-up comparator switches on and off every 60 ns.

The pull-up (MU7) drives the gate node. At these speeds RZ (28 kOhm) isolates the gate from Cc, so the gate sees only the pass device's own capacitance. The pull-up therefore switches the pass device off within a few nanoseconds without charging Cc, and when it lets go, RZ pulls the gate back towards the Miller plate (zc), which has hardly moved. MU8 and MU9 meanwhile drain their full 36 uA from vout, although almost none of that charge went through Cc. Each cycle also steps the current drawn from vrect by some tens of microamps, so vrect jumps by up to 0.14 V behind the 2 kOhm source and pushes vout up again through the pass device.

The overshoot during the 2 us ramp (18% to 22% at fast_hot, 14% to 20% at tt) has a different cause. vref rises to 1.02 V to 1.05 V during the ramp and settles to 0.887 V only after 2.7 us, and the loop follows it. With an ideal buffer between vref and every gate that reads it, the fast-ramp overshoot stayed at 20%, so this is the reference's own response to the ramp. On the slow ramp, the amplifier's input device (M2) couples into vref and accounts for about half of the overshoot (21.9%, against 13.4% with M2 buffered). At release, vref is still about 6% high and fb sits at the pull-up threshold 3% above it, which together nearly use up the 10% limit.

A low-pass filter on vref cannot be used, because the reference cannot drive a capacitive load. Even 0.5 pF behind 1 MOhm delayed vref by more than 5 us.
