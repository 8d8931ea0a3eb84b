# Run time of the whole-circuit benches

The CI run of commit 11ef8f0 (`bash .ci/run`) took 17,608 s of CPU, and nearly all of it went to the
whole circuit. From the times of its run folders, the regulation bench took about 10,650 s, the loop
bench 2,640 s and the function bench 2,280 s. Three causes stood out in its logs:

- Newton ran out of its 100 iterations at most operating points of the loop bench, and where gmin and
  source stepping failed as well, ngspice fell back on a 100 us power-up transient of about 20 s.
- The RF point started every corner from a fit made at tt, so most points needed three runs of 300
  carrier cycles, and a failed operating point voided an attempt that had already settled.
- Every regulation run simulated its own trim table, although the three rows of one corner or
  sample give the same deck.

## Changes

- **Loop bench.** Newton is given 1000 iterations (`option itl1=1000`). The first operating point is
  taken with the source resistor at 1 Ohm and the source at vdd, and its current sets the source for
  the 34 kOhm point, which then lands within 2 mV of vdd at once. The gate has no nodeset any more,
  because its drop from vrect runs from 0.38 to 0.74 V over the corners and loads, and a start 0.12 V
  off stopped Newton at slow_cold, 40 uA, in the 1.0 V range. The gates on fb, vrect and the loop gain
  are unchanged.
- **RF point.** The drive and the start of vrect are fitted to the last run of each nominal regulation
  point of the CI run, quadratic in vin_pp and in the corner's temperature, so a nominal point starts
  where it used to settle. Newton is given 1000 iterations by a `.option` line, since every reset
  drops one set in the control block. The settling test, the default storage time constant and the
  retries are unchanged.
- **Trim table.** For a while the three regulation rows of one corner or sample shared one table,
  simulated by the first run under a lock file in the sign-off's output. Once the table became one DC
  continuation (doc/notes/reference-top-code.md) it took 6 s in place of about 30 s, so the sharing
  saved about 160 s of CPU over the whole run, and it was taken out again as not worth its locking.

## Loop figures

`signoff sim signoff/binharv.toml loop --corner tt,slow_cold,fast_hot --samples 2 -j 2` made its 36
runs in 183 s of CPU. Every operating point of the nominal runs and of samples 1 and 2 at tt now
converges in Newton or gmin stepping, where the CI run took the transient for 37 of the 80 operating
points of the same 20 runs. vrect now lands within 0.01 mV of vdd, where the old correction stopped
up to 1.6 mV away, and gate_v follows it. Against the CI run, the largest changes over those 20 runs
are:

| figure | largest change | run |
|---|---|---|
| vrect_v | +1.56 mV | fast_hot, no load, 1.2 V range |
| gate_v | +1.56 mV | fast_hot, no load, 1.2 V range |
| vout_v | +0.024 mV | fast_hot, no load, 1.2 V range |
| balance_mv | +0.017 mV | tt sample 2, no load, 1.2 V range |
| pm_deg | +0.057 degrees | slow_cold, no load, 1.2 V range |
| dc_gain_db | -0.15 dB | slow_cold, 40 uA, 1.2 V range |

The twelve nominal decks of the CI run, run again by plain ngspice one at a time, took 618 s of CPU
with the old control block and 65 s with the new one (6.6 to 109 s each before, 2.1 to 16.7 s
after). All 52 decks of the CI run took 851 s with the new one, against about 2,640 s there, and
reached 18 of their 208 operating points by the transient where the CI run reached 99. The rest are
in samples 4, 5 and 6 at tt, where Newton and gmin stepping fail on the 34 kOhm source. Over the 52,
pm_deg moved by at most 0.15 degrees (sample 9, no load, 1.2 V range), vout_v by at most 0.03 mV and
balance_mv by at most 0.023 mV.

Sample 1 at slow_cold in the 1.2 V range, at both loads, fails the bench's own gate on the loop gain
(29.5 and 13.0 dB at 1 Hz) with vout at 1.292 V, 8 mV below its vrect of 1.3 V. The old deck gives
the same failure (30.8 and 15.7 dB). The sign-off runs mismatch samples at tt alone, so no row meets
these runs.

## RF figures

`signoff sim signoff/binharv.toml regulation --corner tt,slow_cold,fast_hot --samples 0 -j 2` took
1,031 s of CPU for the nine nominal points, against about 2,150 s in the CI run (from the times of
its run folders). Seven of them settle
in their first run with the figures of the CI run to the last digit. The 3.6 Vpp point at tt and
the 4.2 and 3.6 Vpp points at fast_hot start where they settled, but their first run takes the
default storage time constant of 1.1 us, so its residual is above 2 mV and a second run settles.

| point | runs before | runs after | vout_v | vrect_v | vout_error_pct | efficiency_pct |
|---|---|---|---|---|---|---|
| tt, 3.6 Vpp | 3 | 2 | -0.84 mV | +0.98 mV | +0.084 | +0.021 |
| tt, 4.2 and 4.6 Vpp | 2, 3 | 1, 1 | 0 | 0 | 0 | 0 |
| slow_cold, all three | 4, 3, 2 | 1, 1, 1 | 0 | 0 | 0 | 0 |
| fast_hot, 3.6 Vpp | 3 | 2 | -1.07 mV | -1.27 mV | -0.108 | +0.069 |
| fast_hot, 4.2 Vpp | 3 | 2 | -1.06 mV | -1.10 mV | -0.088 | +0.048 |
| fast_hot, 4.6 Vpp | 3 | 1 | 0 | 0 | 0 | 0 |

vrect_drift_mv moved by at most 0.28 mV and ripple_mv by at most 0.017 mV.

The mismatch samples start from the nominal fit and settle in two runs where they took three.
`signoff sim signoff/binharv.toml regulation --corner tt --samples 2 --at vin_pp=4.6 --at iload=4e-05
--at range12=1 -j 1` took 711 s of CPU, against about 1,290 s in the CI run:

| point | runs before | runs after | vout_v | vrect_v | efficiency_pct |
|---|---|---|---|---|---|
| tt, 4.6 Vpp | 3 | 1 | 0 | 0 | 0 |
| sample 1 | 3 | 2 | +0.46 mV | -0.72 mV | +0.011 |
| sample 2 | 8 in 3 attempts | 4 in 2 attempts | +0.36 mV | -2.27 mV | +0.054 |

The function bench (`signoff sim signoff/binharv.toml function --corner tt,slow_cold,fast_hot
--samples 2 -j 1`) settled tt and slow_cold in one run, and fast_hot and samples 1 and 2 at tt in
two. Sample 2 had no figure in the CI run, because its first operating point failed, and now gives
1.1950 V. That run was stopped after these points, before the mismatch samples at slow_cold that the
option also asks for and the CI run does not make, so its CPU time is not given. It made eight RF runs
where the CI run made eleven for the same points, and a run of 300 carrier cycles took 61 to 73 s
of CPU in the decks that were timed on their own.

| point | runs before | runs after | vout_v | vrect_v | vout_error_pct |
|---|---|---|---|---|---|
| tt | 2 | 1 | 0 | 0 | 0 |
| slow_cold | 2 | 1 | -6.35 mV | -6.41 mV | -0.529 |
| fast_hot | 3 | 2 | -0.98 mV | -1.01 mV | +0.081 |
| sample 1 | 3 | 2 | -1.09 mV | -0.84 mV | -0.090 |

Where a point moves by more than 1 mV, it is because the settling test accepts pins anywhere within
1% of the target. At 4.2 Vpp the pass device is close to dropout, so vout follows vrect, and vrect
moves by about 0.4 V for each volt of pins. The function point at slow_cold, whose code 8 puts vout
only 6 mV below vrect, settled before at 4.212 Vpp and now at 4.198 Vpp. Both are inside the test,
and the new one is nearer the row's 4.2 Vpp.

## Open

A point whose first operating point fails still loses its attempt. Sample 2 at tt and 4.6 Vpp fails
in Newton, in gmin stepping and in the transient at the fitted start of 1.42735 V, with 300, 1000 or
5000 iterations and with or without the gate nodeset. The deck's own retry 1 mV higher then settles
in two runs, but the regulation bench voids every attempt whose log holds an ngspice error, so a
second attempt 20 mV lower runs two more.

## Function bench through the regulation command

With the new start fit, the CI run of commit 39e7263 lost the function bench's nominal point at tt
(4.2 Vpp, 40 uA, 1.2 V range). Its first run settled the pins within 1% but left 5.5 mV of residual,
and the operating point of the second run stopped on the isolbox junction ("timestep too small" in the
transient fallback). A plain deck has no second attempt, and any ngspice error voids it. The function
bench is therefore now the regulation command with the argument `untrimmed`, which skips the trim
table and the search and runs the same RF point at code 8, with the same three attempts from starts 20
and 40 mV lower. `signoff sim signoff/binharv.toml function --samples 0 -j 3` then gives
function_typical 1.19487 V at tt, function_corners 1.1767 to 1.2148 V and function_drift at most
0.508 mV.

## Room for the power-up from RF-on

The CI run of commit 8e4293f added the power-up bench and the step bench's step from no load, and
took 12,950 s of CPU, over the 12,500 s that keep CI within its limit on two cores. From the times of
its run folders, the power-up took 702 s (trtol 20, stopped 2 us after the release), the twelve step
runs 793 s, of which 8 reached their operating point only by the 100 us transient fallback, and the
six fades of the startup bench 672 s, at a 5 ns step over 230 us.

- **Fade.** The fade takes a 20 ns step. `signoff sim signoff/binharv.toml startup --corner
  tt,slow_cold,fast_hot --samples 0 --at profile=2` ran every fade through and gave reset_fade
  within 0.011 points of the CI run (3.83 to 8.41%), at 33 s of CPU a run.
- **Step bench.** The operating point starts from a nodeset at the regulated point with 1000 Newton
  iterations, as the loop bench does, and the steps come at 10 and 40 us (5 and 30 us in the step
  from no load), since every step settles within 11 us. One run of twelve still takes the fallback.
  `signoff sim signoff/binharv.toml step --corner tt,slow_cold,fast_hot --samples 0` gave every
  settling time within 0.31 us of the CI run, the final values within 4 mV, the same crossings and the
  reset times within 5 ns, in 465 s of CPU for the twelve runs.
- **Power-up.** The run stops 1 us after the release and takes trtol 50, which moves the release at
  tt by 5 ns against the sign-off's own time-step control and keeps the fall that the bench counts
  (540 s of CPU, doc/notes/reset-tag-load.md).

We also tried trtol 20 on the RF steady-state point. It moved efficiency at tt by 0.2 points and
ripple by 10%, so the steady-state runs keep the sign-off's time-step control.

## Slow rises

The rows reset_ramp_10ms and reset_slow_return add six ramps of 10 ms at a 0.4 us step and six
returns of 1.1 ms at 200 ns with a time point every 20 ns through the fall
(doc/notes/reset-slow-return.md), about 60 s and 35 s of CPU a run in scratch runs. The CI run of
commit 5c402f9, with them, took 10,753 s of CPU and 28 minutes 29 seconds of wall time, against
10,852 s and 31 minutes 27 seconds for the run of commit 3525c59; the power-up from RF-on, which
ends the run, took 7.3 minutes in place of 9.5.
