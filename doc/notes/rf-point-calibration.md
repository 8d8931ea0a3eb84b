# Drive calibration on short runs

The first RF point bench set the drive with short runs of 40 cycles before the steady-state runs. The
pins then saw 3.8 Vpp on the short runs and 5.1 Vpp on the long one at nearly the same drive. The pin
amplitude is clamped by the rectifier, so it depends on vrect, and vrect in the short runs was still far
from its end point. The long runs then spent their corrections on the drive, and no point converged in
four runs.

The bench now corrects drive and start together from each 300-cycle run: three blocks of 50 cycles give
the slope and the time constant, the pin amplitude is referred to the settled vrect, and the drive follows
by secant. Starting values fitted to the converged tt points cut a tt point to one to three runs.

The same bench first printed its per-run average under the figure's own name, so the sign-off took the
worst of all runs, including the first and unsettled one. Only the final figures now carry row names.

The fit now covers the three corners, in vin_pp and in the corner's temperature, from the last runs
of the CI run's regulation points, so the nominal points settle in one or two runs (note on the run
time of the whole-circuit benches, section Changes).
