# Reset on a load step

The step bench feeds vrect from a source behind 34 kOhm, the rectifier's slope near full load, and
steps the load between 20 and 40 uA. With bh_pass drawn (diode load on up2, Cc 12.8 pF, Cr 8 pF) we
reran its decks from `signoff sim signoff/binharv.toml step --samples 0 -j 4` by ngspice with rst_n
written out. Reset asserted on both steps:

| corner, range | step up: vout at worst | reset low | step down: vout at worst | reset low |
|---|---|---|---|---|
| tt, 1.0 V | -12.2% | 12.6 us | +10.1% | 2.8 us |
| tt, 1.2 V | -11.7% | 12.4 us | +9.8% | 2.4 us |
| slow_cold, 1.2 V | -13.3% | 23.9 us | +10.5% | 4.6 us |
| fast_hot, 1.2 V | -9.9% | 5.7 us | +8.9% | 0.7 us |

The storage capacitor is 29 pF, so a change of 20 uA moves vrect at about 0.7 V/us, far above the
thresholds of the reset block's slope detector (doc/notes/reset-carrier-loss.md). On the step up,
vrect falls and the still output asserts reset, as it would at the start of a carrier loss. The output
does leave its 10% window there, so that reset is a brown-out reset. On the step down, vrect rises and
the rise output asserted reset, through the clear gate, while the output stayed within about 10%. A
tag whose logic draws less current once it idles would then be reset by its own idling.

## Fix

rise exists to hold off the release while vrect still ramps (doc/notes/reset-release-overshoot.md), so
it no longer drives clear. It now empties the delay capacitor through M46 and M47 in series, and M47's
gate is hold, which is high only until the delay has run. A rising vrect therefore restarts a delay that
is still counting, but leaves a released reset alone. The clear gate keeps its other three inputs
(ready, over and still), and the inverter that made quiet from rise is gone.

The step bench prints the time with reset asserted after each step, and the step down stays at 0 us.
From `signoff sim signoff/binharv.toml step --samples 0 -j 4`:

| corner | down_reset_us, 1.0 and 1.2 V ranges | up_reset_us, 1.0 and 1.2 V ranges | step_settle |
|---|---|---|---|
| tt | 0 and 0 | 12.6 and 12.4 us | 7.7 and 8.1 us |
| slow_cold | 0 and 0 | 24.5 and 23.9 us | 9.9 and 10.4 us |
| fast_hot | 0 and 0 | 6.5 and 5.9 us | 10.5 and 9.4 us |

The reset rows of the startup bench moved by less than 0.1 points
(`signoff sim signoff/binharv.toml startup --samples 0 -j 4`): reset_carrier_loss 6.8%,
reset_carrier_return 6.6%, reset_slow_ramp 2.9%, reset_release 2.5%, reset_ramp_100us 4.9% and
reset_ramp_1ms 6.3%, each at its worst corner.

The reset after the step up is held for up to 24 us, the slope detector's recovery and the full delay.
step_no_reset judges the steps up as well, and is open (doc/notes/reset-tag-load.md).
