# Isolbox stops runs while the pins build up

Some rectifier runs stop with "Timestep too small" on a port or antenna node a
few nanoseconds into the run. A few do not stop but stall, repeating one time
point until the run is killed. In start-up sweeps over the drive it stopped 2% of
runs with a 20 ps step limit, 7% with 10 ps and 45% with 4 ps.

The cause is the kit's isolbox in ngspice-45. Its p-well to isolation junction
(the dincaparea diode inside dpwdnw) has a sidewall with a junction potential of
0.70 V and a grading of 0.32, while the area uses 0.73 V and 0.34. Above the
forward bias of fc times the sidewall potential (0.35 V at 27 C, 0.40 V at
-20 C), ngspice-45 builds the sidewall charge with the area's coefficient, so the
charge steps by about 0.5 fC for our wells. In our bridge that junction is
forward biased by the high-side diode drop. While the pins build up, the crest of
port minus vrect climbs through that bias, and if a crest lands within a few
millivolts above it the solver has no solution at that step.

We checked this by running the same failing decks with a local copy of the
isolbox whose sidewall parameters equal the area's. A stopping and a stalling
case both ran through. In steady state the diode drop is 0.5 to 0.6 V, so the
junction crosses that bias on steep edges, and no steady-state run of ours stopped.

What we did in our own files:
- The bench limits the step to 20 ps, which keeps 55 points a cycle and changes
  pin power by under 1% against 10 ps.
- M4 and M8 are drawn in 12 fingers of 10 um with square wells, which shortens
  the well edge by a quarter.

This does not remove the hazard, and every RF bench that contains bh_rect will
meet it at the same rate. It needs a model-level fix, either an ngspice that uses
the sidewall's own coefficient or a project copy of the isolbox junction with
matched area and sidewall parameters, supplied to every run through the sign-off
configuration.
