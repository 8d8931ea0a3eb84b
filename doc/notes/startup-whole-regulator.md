# Start-up of the repaired regulator

The reference, the pass device and the reset block were repaired on their own and then put together.
The whole sign-off run of the combined circuit (`signoff run signoff/binharv.toml`, schematic except
the drawn bh_cstore, bh_div and bh_ota) gave these start-up figures against the rows:

| row | tt | slow_cold | fast_hot |
|---|---|---|---|
| startup_settle, at most 5 us | 3.02 to 3.38 us | 4.99 to 5.27 us | 2.21 to 2.58 us |
| startup_overshoot, at most 5% | 0.01% | 0.04% | 7.5 to 9.0% |
| reset_slow_ramp, at most 10% | 3.0% | 1.8% | 3.4% |

- **Slow ramp met.** The reset block now holds reset while vrect still rises faster than about
  0.17 V/us and restarts its delay on every trip, so the ringing of the start-up paths after the
  stall at 0.95 V is over before release. The same row gave 20.1% with the new pass device and the
  old reset block.
- **Settling at slow_cold missed.** With the reference no longer overshooting and the pass device four
  times wider, vout creeps up after release at slow_cold, and the 1.0 V range is 4% from final only at
  5.27 us. The reference alone had given 4.66 us with the earlier pass device.
- **Overshoot at fast_hot missed.** About half comes from vref's spike when the core starts
  (doc/notes/reference-start-up-spike.md) and the rest from the gate of the wider pass device, which
  the pull-up does not hold during the 2 us ramp.

The loop bench's mismatch run also lost two of 40 samples (1 and 5, 40 uA, 1.0 V range), whose
operating points fail in ngspice's transient fallback with "timestep too small". Ramping the
supplies in that fallback over 2 us (`optran 1 1 1 10n 100u 2u`) made all ten samples of that
condition fail and left the nominal point out of regulation, so the bench keeps its unramped
fallback.

## Smaller capacitors of the pass device

With bh_pass drawn, the CI run of commit 11ef8f0 gave 5.335 us at slow_cold in the 1.0 V range. We
scaled the drawn plates in a copy of that run's extracted netlist and reran its startup deck by
ngspice (slow_cold, 2 us ramp, 1.0 V range, 40 uA):

| Cc | Cr | settling | overshoot | release error |
|---|---|---|---|---|
| 20 pF | 10 pF | 5.335 us | 0.04% | 1.8% |
| 16 pF | 10 pF | 5.155 us | 0.02% | 1.8% |
| 20 pF | 5 pF | 5.075 us | 0.03% | 1.7% |
| 16 pF | 8 pF | 5.035 us | 0.02% | 1.8% |
| 16 pF | 5 pF | 4.84 us | 0.02% | 1.6% |
| 12.8 pF | 8 pF | 4.745 us | 0.01% | 1.6% |

The last two meet the row at this point. We took 12.8 pF with 8 pF into the cell, together with the
diode load on up2 (doc/notes/layout-pass-device.md), after running the whole circuit on the drawn cell
with `signoff sim signoff/binharv.toml BENCH --samples 0 -j 4`. startup_settle is then met at every
corner, with 4.705 us at slow_cold in the 1.0 V range, and phase_margin keeps at least 63.6 deg (fast_hot,
no load, 1.2 V range) against the 68.7 deg of the CI run of commit 11ef8f0. Every other start-up row is
met except startup_overshoot, which is 11.3% at fast_hot.

## Overshoot at fast_hot with the drawn cell

With the diode load on up2 and the smaller capacitors, the overshoot at fast_hot in the 1.0 V range
with 40 uA is 11.3%. Written out (the startup deck of `signoff sim signoff/binharv.toml startup
--samples 0 -j 4`, rerun by ngspice), vout peaks at 1.098 V 2.1 us after the start of the ramp, while
vrect still rises at about 0.7 V/us, vref is 2.8% above its final value and fb is 75 mV above vref.
The pull-up acts from 1.7 us, but the gate trails vrect by about 0.5 V, so the wide pass device keeps
charging the output. The pull-down path's node dn2 is still at 0.2 to 0.5 V over that time, left
from the moment vref rose faster than fb.

We tried one more change on a copy of that deck: an NMOS from dn2 to gnd, gated by up2, so that the
pull-up empties the pull-down's node. It made the overshoot 11.6% (1u/0.5u), 11.7% (2u/0.5u) and
11.5% (0.5u/1u), so it is not kept, and startup_overshoot stays open.
