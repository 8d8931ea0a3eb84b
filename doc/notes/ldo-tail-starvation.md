# Weak gate pull-down at slow_cold

At slow_cold the gate pull-down delivered 3.5 uA instead of the intended 20 uA, and vout took 4.9 us to come within 4% after RF-on. Two things added up. The vref-side steering device (W/L 0.25) ran in strong inversion when it took the whole tail, so its source sat only 0.05 V above gnd and the nbias tail units fell out of saturation. The output mirror, 32 um wide at 1 um against a 1 um wide diode, gave a current gain of about 14 rather than 32, because the narrow diode device has a higher threshold.

We widened both steering pairs (W/L 4 on the vref side of the pull-down, W/L 2 on the fb side of the pull-up) and kept their ratios by widening the other side. The diode went down to 0.5 um, so the pull-down now reaches 22 uA at slow_cold and 28 uA at fast_hot.
