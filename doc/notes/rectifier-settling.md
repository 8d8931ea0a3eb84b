# Steady-state search ran out of corrections

The first version of the bench corrected the start of vrect by slope times a
stated time constant of 1 us, taken from the 34 kOhm the review quotes. At tt it
swung between 1.09 V and 1.31 V and stopped after three corrections with a
residual near 100 mV. The runs themselves show a time constant of 0.16 to 0.44 us,
an output resistance of 5 to 15 kOhm into the 29.4 pF store.

Two more causes kept the residual above 2 mV once the time constant was right:
- vrect sags by a few millivolts while the pins build up, so a start at the
  extrapolated end point still leaves a slope. The next start now moves by the
  distance vrect still had to travel after cycle 30, which keeps that sag.
- The pin amplitude grows less than in proportion to the drive, because the
  rectifier's input resistance falls as it conducts harder. Scaling the drive by
  the amplitude error undercorrected by half. After the first run the drive is
  now found by secant.

The bench now takes the time constant from three 50-cycle blocks of each run and
settles every corner in two to four runs with a residual under 2 mV.
