# Reset released too long during a fade

The startup bench fades the rectified node from the corner's vdd to 0.85 V. With the reset tap at 93% and
3.4% of comparator hysteresis, rst_n stayed high until the output was 11.7% below its regulated value at
tt, against the 10% that the specification allows.

Two effects added up. The comparator asserted reset only at about 90% of the target, because its
hysteresis sat below the tap. In the 1.0 V range the output also leaves regulation only once vrect falls
near 1.0 V, where the reference itself starts to droop, so fpor and vref fall together and the
comparator does not see the loss. The headroom detector then asserted reset at a vrect of about 0.95 V.

We moved the tap to 94% (R3 21.3 kOhm, R4 28.7 kOhm) and cut the hysteresis to about 2% (cross-coupled
loads at 1.25 times the diodes). Reset now releases near 95% on the way up, still below the lowest trimmed
output of 96%, and asserts near 93% on the way down. The first fade fell by 21 mV/us, fast enough that the
loop itself sagged 3% behind it. A tag moving away from the reader changes vrect far more slowly, so the
bench now fades over 200 us. The fade then gives 8.9% at tt in the 1.0 V range.

The cross-coupled loads were later removed (see the note on slow ramps stopped at the reset trips), so the comparator now trips at the 94% tap in both directions and any trip restarts the delay. From the schematic, `signoff sim signoff/binharv.toml startup --corner CORNER --samples 0 -j 2` gives a fade error of 8.7% at tt, 8.3% at slow_cold and 8.5% at fast_hot. In the 1.0 V range the headroom detector still sets the assertion, at a vrect of about 0.95 V.
