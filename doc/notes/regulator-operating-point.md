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

## Newton from the regulated point

The retry from 1 mV away did not help at slow_cold in the 1.0 V range (3.6 Vpp, 20 uA). All nine
operating points of three fresh attempts failed in Newton, and the fallback lost the start of vrect
every time (0.09 to 0.47 V against 1.007 to 1.049 V), so vout_10 and drift_10 had no figure. The loop
bench lost samples 1 and 5 at tt, 40 uA, 1.0 V range, to the same Newton failure, and there the
fallback itself stopped with "timestep too small".

We made three changes:

- The RF point holds vrect at its start with a conductance of 1 S that decays with a 20 ps time
  constant, in place of the .ic. Newton sees the same forced node, and the fallback, which ignores an
  .ic, now also powers the circuit up from the held vrect.
- The fallback runs for 100 us (`optran 1 1 1 10n 100u 0`). With its default 10 us the reset delay had
  not run out, and the same slow_cold point settled at 0.962 V. After 100 us it settles at 0.9886 V, and
  a further run with the nodesets below gave 0.98858 V.
- Both benches give Newton a `.nodeset` at the regulated point (vout and rst_n at the range's setting,
  fb and vref at 0.9 V, the gate 0.62 V below vrect). At tt in the 1.2 V range Newton then converges in
  every correction run, where one of them had failed before.

The RF point now also fails when rst_n is below half of vout, since a point still in reset is not the
regulated output. Figures, from `signoff sim signoff/binharv.toml regulation --corner slow_cold
--samples 0 --at vin_pp=3.6 --at iload=20e-6 --at range12=0` and `signoff sim signoff/binharv.toml loop`:

| case | before | after |
|---|---|---|
| vout_10, slow_cold | no operating point | 0.9886 V, drift 0.13 mV |
| function, tt, 4.2 Vpp, 40 uA | 1.199 V | 1.1994 V |
| phase_margin_mismatch, 40 runs at tt | two without an operating point | 71.0 to 89.3 degrees |

## A start that never settled

One mismatch sample at tt and 4.6 Vpp (sample 4 of the default seed) ran out of its four correction
runs with a residual of 2.1 to 2.3 mV against the 2 mV that the RF point asks for, in three attempts
from starts 20 mV apart. Its vrect overshoots while the pins build up (1.432 V in cycles 20 to 30),
falls back to 1.430 V by cycle 150 and then rises again, 0.8 mV over the last 100 cycles. The start was
moved by the final level minus the early one, which is near zero for such a run, so every run started
within 1 mV of the one before and ended with the same slope.

Where the early level and the end lie on the same side of cycles 150 to 200, the start is now moved by
what was left at the end. The same sample then settled in its third run (residual 1.53 mV, pins
4.598 Vpp) at 1.2014 V, from a copy of its deck with eight runs allowed. Runs whose vrect moves one way
only are corrected as before.
