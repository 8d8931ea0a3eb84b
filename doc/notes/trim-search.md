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

Every code needs dynamic gmin stepping before Newton converges. The bench refuses a code whose fb
differs from vref by more than 25 mV, so a point reached out of regulation cannot enter the table. Our
first bound of 5 mV stopped sample 2 at tt, whose input pair alone puts fb 7.4 mV below vref at every
code while the loop regulates.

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

In one CI run (`bash .ci/run` of the drawn pass device) mismatch sample 10 at tt lost every regulation
row, because its trim table stopped at code 7: Newton failed there and ngspice's fallback, a 10 us
power-up, ended with fb 133 mV above vref. The table now starts Newton from a nodeset at the regulated
point and gives the fallback 100 us, and a code that is out of regulation, or whose step from the code
below is outside a quarter to two and a half nominal steps, is taken again by the power-up alone. With
that, codes 0 to 14 of the sample run (1.0555 to 1.2596 V, steps of 14.7 mV), but code 15 still has no
point. Newton lands on 1.519 V with fb at vref, so the reference sits on a high branch near 1.13 V, and
the power-up from the 1.7 V supply is still rising at 0.943 V after 100 us and at 1.186 V after 400 us
(a copy of that run's deck started at code 14). The other samples reach their code 15 within 15 mV of
code 14. The sample stays open in signoff/pending until we know whether the reference at its top code
starts that slowly in the circuit itself.
