# Spread of the reset delay

The delay charges C2 from vout through R6 and R7 and ends when the Schmitt inverter on vout trips. With vout at 1.0 V at slow_cold, both thresholds of the Schmitt inverter sit close to the supply, and rhigh is 25% high. The delay is 2.1 us at tt, 1.14 us at fast_hot and 4.1 us at slow_cold. After M28 was made weak and C2 enlarged (see the note on the time step collapse at the Schmitt trip), it is 2.4 us at tt, 1.19 us at fast_hot and 4.6 us at slow_cold. A Schmitt inverter with weaker feedback or a stronger pull-down changed the spread only slightly.

We sized the RC so that fast_hot keeps its 1 us. At slow_cold, in our test with an ideal regulator, the release after a 2 us ramp then came at about 6 us, and the larger C2 adds about 0.5 us to that. Both are later than the 4.5 us in the start-up budget of the Binharv architecture (Budgets), and the reset model will carry that figure.

Since the delay now starts only once vrect has stopped rising (see the note on reset released on a high output), C2 was halved to 20.5 by 20.5 um. From the schematic, `signoff sim signoff/binharv.toml startup --corner CORNER --samples 0 -j 2` gives a release 3.6 to 4.1 us after the start of the 2 us ramp at tt, 2.9 to 3.0 us at fast_hot and 6.5 to 7.7 us at slow_cold. The slow_cold figure is still later than the 4.5 us of the start-up budget.
