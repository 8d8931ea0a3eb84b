# Reset released on a slow rise through the reference's start-up

The startup bench has two profiles for slow rises: a linear ramp of vrect to the corner's vdd in 10 ms
(profile 6, reset_ramp_10ms) and a fall from vdd to 0.5 V between 15 and 20 us with a return to vdd
over 1 ms from 40 us (profile 7, reset_slow_return). Both are judged by release_error_pct, the worst
distance of the output from its final value while reset is released.

## The fault

With the reset block before this repair, `signoff sim signoff/binharv.toml startup --corner
tt,slow_cold,fast_hot --samples 0 -j 2 --at profile=6,7 --at range12=0,1` (schematic of bh_vref,
bh_cout and bh_por) released reset at fast_hot with the output far below its value:

| corner | reset_ramp_10ms, 1.0 V range | 1.2 V range | reset_slow_return, 1.0 V range | 1.2 V range |
|---|---|---|---|---|
| tt | 3.81% | 6.58% | 3.22% | 6.13% |
| slow_cold | 4.85% | 3.64% | 4.07% | 4.24% |
| fast_hot | 61.9% | 65.5% | 63.3% | 65.4% |

In a scratch deck of the same 10 ms ramp on bh_reg at no load, rst_n rose with vrect at 0.600 V and
vout at 0.405 V in the 1.0 V range (0.468 V in the 1.2 V range), and fell again once the reference's
core conducted.

## Cause

While vrect passes slowly through 0.55 to 0.61 V at fast_hot, the reference is still starting: vref
is 0.2 to 0.39 V and nbias carries a few percent of its current. The headroom detector compares two
currents that both come from nbias (M15, a copy of M12, against the stack M16 to M19), and at such
currents every stack has headroom, so `ready` sits near vrect. fpor is above the low vref, so `over`
is high, and the slope detector, also biased from nbias, leaves `still` near vrect. With all three
inputs high the clear gate lets the delay run, and rst_n follows vout. At tt and slow_cold vout stays
near zero until the core conducts, so `over` holds reset there.

## Not yet repaired

The rows stand in signoff/pending until bh_por holds reset while the reference starts.

## Time steps of the slow profiles

The 10 ms ramp takes a step limit of 0.4 us and the return 20 ns. At 1 us the ramp stopped with
"timestep too small, trouble with node vrect" where the reset block trips, and at 110 ns the return
stopped at 15.3 us, as the slope detector tripped on the fall. With the circuit before the repair
all twelve runs above completed. In scratch runs a ramp took about 60 s of CPU and a return 150 s.
