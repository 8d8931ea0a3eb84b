# Operating point of the whole regulator

With the reset block in place, every .op of bh_reg failed. Dynamic gmin stepping, true gmin stepping and
source stepping all gave up, and ngspice fell back to its transient operating point. The loop bench then
has no valid small-signal point, and the RF benches start from a state that nobody chose.

The cause is the reset comparator and its output stage, whose cross-coupled loads and Schmitt feedback
leave high-impedance nodes with more than one solution while gmin is being stepped. The reference,
amplifier, pass device and divider alone converge with gmin stepping.

We added `rshunt=1e12` to the simulator options of the sign-off configuration. A 1 TOhm shunt on every
node gives the solver a path to ground without moving any bias by more than a picoamp, and the .op of the
regulator from 1.7 V then converges at once to vout = 1.2002 V. The loop bench at iload = 0 in the 1.0 V
range still failed after this change, which is covered in its own note.

The RF benches met the same failure later. When Newton failed in one of the four correction runs, the
transient fallback dropped the .ic on vrect, the run started from 0.08 V, and the correction that followed
threw the next start to 2.6 V. The RF point now checks vrect at time zero against the start it asked for,
and repeats such a run from a start 1 mV away, at most twice, without counting it as a correction.
