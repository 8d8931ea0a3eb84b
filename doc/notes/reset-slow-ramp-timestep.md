# Slow ramps stopped at the reset trips

With the first reset block, a linear vrect ramp of 100 us at tt and of 1 ms at every corner stopped with "timestep too small, trouble with node vrect", each time as fpor crossed vref. Without the reset block the same ramps ran through. The comparator's cross-coupled loads (1.25 times the diodes) formed a latch, and its snap at the trip is far faster than the steps the solver takes on a slow ramp. With the loads cut to 0.9 times the diodes, so that the stage no longer latches, the 100 us ramp at tt ran through. With the 1 ms profile of the startup bench (profile 5), the first block stopped in 3 of 4 runs at tt and in 5 of 6 at fast_hot (from the schematic, `signoff sim signoff/binharv.toml startup --corner CORNER --samples 0 -j 2 --at profile=5`, over the loads and ranges of the bench's rows).

## Comparator without a latch

The comparator is now a plain symmetrical stage: diode loads (M4, M5), half copies (M8, M9) and an NMOS mirror (M10, M11), with a quarter nbias unit as tail. It trips at the 94% tap in both directions. Its output drives clear, so every trip restarts the delay, and reset is released only after fpor has stayed above vref for the whole delay. The hysteresis is therefore in time rather than in voltage. On the fade the reset now asserts at 8.7% below the regulated value at tt, against 8.9% with the latch.

## Schmitt inverter on the delay

Once the comparator no longer latched, the 1 ms ramps stopped instead at the trip of the Schmitt inverter on the delay node, at the moment of release. With the feedback devices removed (a plain inverter) every ramp ran through, so we tried several ways to keep the hysteresis without a fast regenerative loop. Figures are from the schematic, in a scratch copy of the startup bench with vrect ramped through 2 kOhm and the time step limited to 1/8000 of the run, counted over the 1 ms ramp in both ranges at the three corners:

| Schmitt inverter | runs stopped |
|---|---|
| feedback gates behind 270 kOhm and 37 fF | 6 of 6 |
| feedback gates behind 1.1 MOhm and 0.34 pF | 1 of 4 |
| 96 fF on hold | 5 of 6 |
| weak PMOS from vout into the delay node while hold is low | 1 of 6 |
| sink of a quarter nbias unit on the delay node while hold is high, 270 kOhm and 37 fF load on hold | 0 of 6 |

In the kept version, M28 connects the delay node to a quarter-unit sink (M25) while hold is high. Before release the sink opposes the RC, so the rising threshold moves up by about 62 nA times R6 and R7 (about 90 mV at tt), and it lets go once hold falls. The feedback current is limited by nbias, so the regeneration is slow, and the inverter itself (M23, M24, M26, M27) has no feedback of its own.

## Time step of the ramp profiles

The startup bench limits the step of the 100 us ramp (profile 4) to 1/5000 of the run and that of the 1 ms ramp (profile 5) to 1/10000. At 1/4000 one 1 ms run still stopped, at tt in the 1.2 V range at 359 us, while the reference was starting near 0.6 V. Without any load on hold, both 1 ms runs at fast_hot still stopped at the release with the step of the bench (at 528.9 us and 617.3 us). A 37 fF capacitor on hold (C9) slows its edge enough for the solver, and all runs now complete. The 1 ms run takes about 15 s of CPU time at tt.

From the schematic, `signoff sim signoff/binharv.toml startup --corner CORNER --samples 0 -j 2`, worst of both ranges:

| corner | reset_ramp_100us | reset_ramp_1ms |
|---|---|---|
| tt | 3.2% | 6.1% |
| slow_cold | 2.7% | 5.4% |
| fast_hot | 3.6% | 6.6% |
