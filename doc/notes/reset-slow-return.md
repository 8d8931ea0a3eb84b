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

## Attempts

1. A copy of the core current (two units, through a PMOS mirror) into 4 MOhm as a fourth input of the
   clear gate. At fast_hot the core already carries a tenth of its current at 0.6 V, enough to lift
   that node past the gate's threshold, and rst_n still rose at 0.603 V (57.8% in the 1.0 V range, in a
   scratch copy of the 10 ms ramp at no load).
2. A check of vref itself: an NMOS with its gate on vref (8 by 1 um) against an 8 MOhm pull-up from
   vrect, pulling `ready` low while its drain is high. Its threshold at fast_hot was only 0.38 V of
   vref, reached at 0.607 V of vrect, and rst_n still rose there (56.3%).
3. The same check with a one-unit NMOS (1 by 4 um), kept. Its drain falls once vref passes 0.51 V at
   fast_hot, 0.60 V at tt and 0.68 V at slow_cold (vrect 0.64, 0.73 and 0.82 V, 10 ms ramp, no load),
   and the final vref of 0.89 V stays 0.21 V above the slow_cold threshold.

The check needs no bias current, so it holds `ready` low from the first millivolts of vrect until the
reference is up. Its pull-up draws 0.21 uA at 1.7 V at tt.

## Results

From `signoff sim signoff/binharv.toml startup --corner tt,slow_cold,fast_hot --samples 0 --at
profile=6,7` on the repaired block (schematic of bh_vref, bh_cout and bh_por):

| corner | reset_ramp_10ms, 1.0 V range | 1.2 V range | reset_slow_return, 1.0 V range | 1.2 V range |
|---|---|---|---|---|
| tt | 7.79% | 6.59% | 7.38% | 6.11% |
| slow_cold | 7.89% | 3.62% | 7.40% | 3.50% |
| fast_hot | 5.84% | 6.94% | 5.58% | 6.46% |

In the 1.0 V range reset is now released earlier on the ramp, once vrect passes the lower threshold of
the headroom detector (doc/notes/reset-low-range-release.md), so the figures there rise from 3 to 5%
to near 8%. Every other startup row holds at each corner; reset_fade is 9.0% at tt and slow_cold in
the 1.0 V range, from 6.0% and 6.9%, since the lower threshold also asserts reset later on the fade.

## Time steps of the slow profiles

The 10 ms ramp takes a step limit of 0.4 us. At 1 us it stopped with "timestep too small, trouble
with node vrect" in one to three of six runs, where the reset block trips on the slow edge of `ready`
or `over`, and at 0.5 us in one of six (tt, 1.2 V range, at 7.21 ms). Two inverters after the clear
gate, to sharpen its edge, made it worse (five of six stopped at 1 us), so they were not kept. At
0.4 us all six runs completed before and after the repair, at about 60 s of CPU each.

The return first took 20 ns throughout, about 150 s of CPU a run; at 110 ns and at 50 ns it stopped
at 15.3 us, as the slope detector tripped on the fall. It now takes 200 ns, with a pulse train of no
amplitude that puts a time point every 20 ns from 15 to 21 us, about 35 s a run. On the repaired
block the two ways agree within 0.08 points in five runs, and give 3.50% against 4.24% at slow_cold
in the 1.2 V range.
