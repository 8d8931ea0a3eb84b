# Mirror lag and M1 reverse conduction

The first sizing put a wide M1 (20 um) under a narrow M2 and M3 (1 um) to keep the
stack current small. At tt, 4.2 Vpp and 48 uA the rectified node only reached
0.82 V. M1 conducted 214 fC a cycle from its drain while its own port was high,
which is about 200 uA of reverse current and most of the 740 uW the pins took.

The cause is the one the review names in R11. X is discharged only by M2, and
once M2 is in weak inversion the X node's time constant Cx/gm2 grows far beyond a
half cycle. With a mirror ratio of 20, M1 follows the slow tail of M2's current 20
times over.

We cut the ratio to 4 (M1 6 um, M2 1.5 um) and made M3 as wide as M1, all at
0.45 um. At the crest Cx/gm2 is now 78 ps. While X falls it stays under 100 ps
down to 0.77 V, reaches 170 ps at 0.69 V and 900 ps at its floor of 0.56 V. M1
still conducts 22.6 fC a cycle backwards at tt, so R11 is reduced and not
removed.

The cost is the stack current. Both stacks together draw 36.8 uA at tt and
4.2 Vpp, 77% of the load, against the 5% that Binharv architecture (Blocks,
Rectifier) allows. Every sizing that brings the stack under 10% leaves X too low
to drive M1 and loses 0.4 V or more of rectified voltage, so we have not found a
sizing of this topology that meets both.
