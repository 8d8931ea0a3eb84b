# Gate pull-down tripping at balance

The first gate pull-down steered the bleed through a pair (fb against vref) and compared the vref-side current with a reference of about 0.08 uA taken from a long nbias device. With a width ratio of 20 between the two sides, the vref side already carried 0.08 uA when fb equalled vref, so the pull-down tripped in steady state. Because the comparator output node charged from a few tens of nanoamps, it switched about 100 ns late, and vout went into a relaxation oscillation of 15% around its target after a start-up ramp.

The threshold is now set by the ratio of the tail to the reference current together with the width ratio, and the pull-down is proportional. The excess of the vref-side current over the reference flows into a diode (MD4) and is mirrored onto the gate by a device 64 times wider (MD5). The pull-down therefore fades out smoothly 3% below target, and the diode node stays fast at low current.
