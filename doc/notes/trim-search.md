# Trim search on the transistor table

The regulation bench trims every corner and mismatch sample before it measures. For each run it
simulates the whole front end at 27 C with the corner's process, from a DC vrect of 1.7 V, in the
1.2 V range at 40 uA, for all 16 codes. The trim pins are driven through the straps' 10 kOhm from
sources that the control block sets for each code, so one parsed circuit serves the whole table. The
table feeds the static model (model/bh_vout_code.sv), and the trim logic (rtl/bh_trim.sv) searches on
it in Icarus against a tester comparator at the target plus half a nominal step, 1.2075 V. The code
found is applied to the RF steady-state point at the corner's own temperature and supply, through
the same straps as before.

## Same mismatch draw in both runs

Both decks hold one instance of binharv, take the sign-off's header and netlist unchanged (apart
from the table's temperature) and use its seed, so ngspice draws the same mismatch in both. We
checked one sample: tt, sample 1 of `signoff sim signoff/binharv.toml regulation --corner tt
--samples 2 --at vin_pp=4.2 --at range12=1`. The table gave 1.20746 V at the chosen code 14. The RF
deck of the same run, with its control block replaced by an operating point and vrect held at 1.7 V,
gave 1.207459 V, so the two runs agree within 1 uV. A different draw would have moved vout by tens of
millivolts, since code 8 of that sample sits 6.1% low.

## Operating points of the table

The table is one DC sweep. The trim levels follow a swept code that rises from 0 to 15, falls back to
0 and rises again, moving linearly between neighbouring codes, so every point starts from the one
before. Only the first point needs Newton from the nodeset, with dynamic gmin stepping. The table is
read on the second rise, and the bench refuses a code whose fb differs from vref by more than 25 mV,
whose step from the code below is outside a quarter to two and a half nominal steps, or whose points
on the fall and on the rise differ by more than 1 mV. Our first bound of 5 mV on fb stopped sample 2 at
tt, whose input pair alone puts fb 7.4 mV below vref at every code while the loop regulates.

## Repeated RF runs

A steady-state run whose first operating point fails is repeated in a fresh ngspice process from a
start of vrect 20 mV and then 40 mV lower, at most three times, and the bench prints the attempt that gave the
figures (rf_attempts). Any error in a run's log voids that attempt, including one that the deck's
own retry would have survived.

Neither helps at slow_cold, 3.6 Vpp, in the 1.0 V range. With starts 1 mV apart and then with starts
of 1.047, 1.027 and 1.007 V, each with the deck's own three retries 1 mV apart, every operating point
fell to the transient fallback and lost vrect (0.09 to 0.47 V), so that point still has no figure
(`signoff sim signoff/binharv.toml regulation --corner slow_cold --samples 0 --at vin_pp=3.6 --at
range12=0 --at iload=20e-6`, schematic). The function bench at the same point, code 8, reached a steady
state at 0.991 V from a vrect of 1.002 V (doc/notes/ldo-low-range-dropout.md), so the circuit
regulates there. The missing piece is an
operating point of the whole front end with vrect near 1.0 V at slow_cold.

## A sample without a table

In two CI runs mismatch sample 10 at tt lost every regulation row, because its trim table was
incomplete. The table then ran an operating point per code, and a code where Newton failed fell back
to ngspice's transient operating point, a power-up from the table's stiff 1.7 V supply. In the run of
the drawn pass device it stopped at code 7 (a 10 us power-up that ended with fb 133 mV above vref), and
in the run of commit 11ef8f0 at code 15 (1.519 V after 100 us, and 0.943 V after a second power-up).

Both ends are time points of a limit cycle. After a fast rise of a stiff supply the pass device's
pull-up in this sample keeps relaxing, with vout between 0.94 and 1.58 V and a period of 0.46 us, at
codes 8, 14 and 15 alike. Code 15 has a stable regulated point at 1.27424 V, 14.66 mV above code 14,
and the reference has one operating point there (doc/notes/reference-top-code.md). The table therefore
has no transient fallback and reaches every code by the continuation above. Sample 10 now gives all 16
codes, codes 0 to 14 as before, and the tables of samples 2 and 7, tt, slow_cold and fast_hot agree with
that CI run's within 10 uV (copies of each run's trim table deck with the new include). In
`signoff sim signoff/binharv.toml regulation --corner tt --samples 10 -j 2` every mismatch row is
met over all ten samples, and sample 10 trims to code 10.
