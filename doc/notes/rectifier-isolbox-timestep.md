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

## Fix

Every RF bench now sets fcs of the four isolbox junction models (`altermod` of each
`dincaparea_mod` after every `reset`, which restores the kit's value) to the value at
which the sidewall's threshold meets the area's and no step is left. We found it by DC
sweeps of the junction charge in 0.05 mV steps of forward bias: 0.5160 at -20 C,
0.5203 at 27 C and 0.5275 at 85 C. The benches compute it from the run's temperature
by a quadratic through those three points. The step falls from 0.38 to 0.52 fC to
under 0.01 fC, at the size of the ordinary charge increment. No kit file is changed.

Measured on cases that run both ways and on the one that stopped:

| case | kit's fcs | fcs set |
|---|---|---|
| regulation, tt, 4.2 Vpp, code 8 | 1.1913 V (function bench, landed run) | 1.1913 V |
| function, slow_cold, 4.2 Vpp, code 8 | 1.1769 V | 1.1776 V, with the drawn storage capacitor |
| regulation, slow_cold, 4.6 Vpp, code 8 | stopped at 4.29 ns, "timestep too small" on xant.bp | 1.2389 V |

The slow_cold stop at 4.6 Vpp names the antenna node xant.bp, the node between the
matching inductor and its loss resistor, and not the isolbox. It is still the
isolbox: the same deck with nothing changed but fcs runs through, and the stop comes
at 4.3 ns, while the pins build up and the crest of port minus vrect first climbs
through the junction's threshold. The inductor node takes the largest truncation
error when the junction's charge steps. The runs are `signoff sim
signoff/binharv.toml regulation --corner slow_cold --samples 0 --at vin_pp=4.6 --at
range12=1` on the landed deck and on the deck with the fix, from the schematic.

The 20 ps step limit of the rectifier bench stays, since it keeps 55 points a cycle
and pin power within 1% of a 10 ps run.
