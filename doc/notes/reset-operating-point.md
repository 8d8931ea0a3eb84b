# Newton through the reset block

The loop bench in the 1.0 V range at no load still falls back on its transient operating point in most runs. We found no single node in bh_por that causes it. A 100 MOhm shunt on pullup, hold, series or pulldown did not help, and the solver reports NaN on every node once it has given up.

The failure is a matter of odds. We ran the regulator at tt, 1.0 V range and no load from twelve source voltages between 1.90 V and 2.20 V, and counted the points at which dynamic gmin stepping converged:

| reset block content | converged |
|---|---|
| none | 11 of 12 |
| headroom detector alone | 12 of 12 |
| comparator alone | 10 of 12 |
| comparator and detector | 8 of 12 |
| comparator, detector and delay RC | 4 of 12 |
| complete | 1 of 12 |

Each part that runs from vout, or that adds a regenerative loop, takes some of the margin away, and a change in one device moves the failures from one source voltage to another. The weaker M28 of the Schmitt inverter (see the note on the time step collapse at the Schmitt trip) raised the count at 24 source voltages from 3 to 5. In ten mismatch samples at tt, 9 of 44 loop runs still have a failed gmin stepping (11 before), and sample 1 at no load in the 1.0 V range still stops with "timestep too small" in its transient operating point and gives no phase margin. The nominal runs all converge to fb within 0.5 mV of vref.

A lasting fix will need either a reset block whose vout-domain part has no bistable stage while vout is still low, or a loop bench that starts Newton from a known state. Neither is done yet.

The counts above were taken with the first reset block. Its comparator no longer latches and the Schmitt inverter on vout no longer has its own feedback, which removes two of the bistable stages, but the counts have not been repeated. With the new block, `signoff sim signoff/binharv.toml loop --corner tt --samples 0 -j 2` still falls back on the transient operating point in all four runs, and each of them converges (phase margin 70 to 81 degrees, from the schematic).
