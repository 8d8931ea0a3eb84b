# Recovery from dropout on the slow ramp

On the slow ramp (startup profile 1) vrect stalls at 0.95 V for 20 us, the regulator sits in dropout and both the amplifier and the gate pull-down hold the gate and the Miller plate (zc) near gnd. When vrect then rises to vdd in 2 us, the pass device is fully on and vout follows vrect. At fast_hot, 1.2 V range, 40 uA, vout reaches 1.38 V (+16%) at 23.2 us while vref itself overshoots to 1.033 V against 0.887 V final. The pull-up fires 3% above this vref, drives the gate behind RZ without charging Cc, and the gate then jumps between about 0.9 V and 1.7 V every 150 to 200 ns until 24.4 us. rst_n releases at 23.7 us, during this relaxation, and the release error reads 13.8%.

The figures below are from the schematic. Each deck was written by `signoff sim signoff/binharv.toml startup --corner tt --samples 0 -j 2` and moved to the named corner by its model and temperature lines, then rerun with bh_pass changed as listed. Columns are release_error_pct for fast_hot profile 1 and fast_hot no load (both 1.2 V range), and tt no load (1.2 V range).

| bh_pass change | fast_hot, profile 1 | fast_hot, no load | tt, no load |
|---|---|---|---|
| as landed | 13.8 | 8.5 | 4.4 |
| pull-up (MU7) onto zc | 13.2 | | |
| MU7 and the gate pull-down (MD5) onto zc | 14.1 | | |
| MU7 onto zc, 0.2 pF on the comparator output (up2) | 18.4 | 22.0 | 21.9 |
| MU7 onto zc, pull-up and its vout drain at half current | 11.9 | 7.4 | 12.0 |
| 5 pF from vrect to zc | 15.3 | 6.6 | 1.4 |
| 5 pF from vrect to zc, MU7 onto zc | 13.5 | 3.1 | 9.9 |
| 10 pF from vrect to zc | 15.8 | 6.3 | 1.9 |
| 20 pF from vrect to zc | 16.2 | 7.3 | no figure |
| pull-up made proportional (diode and mirror of gain 48 in place of the switch), onto the gate | 15.6 | 16.8 | 7.9 |
| the same, onto zc | 18.7 | 20.7 | 11.4 |

The pass device was then made four times wider for the 1.0 V range (doc/notes/ldo-low-range-dropout.md). A wider device follows a lagging gate with more current, so every start-up case at fast_hot moved up, and reset_release in the 1.2 V range read 10.1%. The same decks, release_error_pct at fast_hot:

| bh_pass change, with MP at 320 um | 1.0 V | 1.2 V | 1.0 V, no load | 1.2 V, no load | profile 1, 1.0 V | profile 1, 1.2 V | tt, 1.2 V, no load |
|---|---|---|---|---|---|---|---|
| as landed, MP at 80 um | 6.5 | 7.9 | 6.3 | 8.5 | 9.5 | 13.8 | 4.4 |
| nothing else | 9.9 | 10.1 | 9.0 | 9.1 | 11.2 | 16.6 | 2.6 |
| MP at 240 um | 9.8 | 10.2 | 8.1 | 9.0 | 10.8 | 15.8 | 2.7 |
| MU7 onto zc | 12.7 | 7.4 | 8.8 | 9.2 | | 14.1 | 9.2 |
| MU7 and MD5 onto zc | 15.1 | 12.0 | 14.2 | 21.8 | | 14.3 | 14.5 |
| 10 pF from vrect to zc | 8.0 | 8.3 | 7.5 | 8.3 | 12.2 | 20.1 | 4.3 |
| 20 pF from vrect to zc | 8.2 | 6.0 | 5.9 | 7.2 | 12.6 | 21.5 | 5.7 |
| 10 pF from vrect to zc, MU7 onto zc | 3.7 | 5.6 | 4.8 | 5.4 | 11.4 | 13.8 | 8.7 |

The last line settles every start-up case best, but the pull-up on zc rings after a load step in regulation (doc/notes/ldo-load-step-ringing.md), so we kept the pull-up on the gate and added the 10 pF from vrect to zc (CR). It keeps every start-up row but the slow ramp within its limit, and it makes the slow ramp worse (20.1% against 13.8%).

None of these meets 10% at fast_hot on the slow ramp. Driving zc stops the fast relaxation, because the charge the pull-up moves now stays on Cc, but the pull-up then winds zc too far. The gate pull-down, still behind RZ, holds vout 3% low while the amplifier unwinds zc at 1 uA into 20 pF, and the ramp of vrect lifts vout again into the pull-up threshold. A capacitor from vrect to zc makes the gate follow the ramp, but it cannot carry Cc dVrect/dt without costing the output pole, and it does not cure the windup from the dropout stall.

The error has three parts that bh_pass cannot remove alone. The windup of the Miller plate during dropout needs about 24 pC on Cc before the pass device lets go, vref is 5% to 16% high during the ramp and the pull-up threshold follows it, and rst_n releases while vout is still 9% high. The cure we expect to work is to let both start-up paths act only until the reset delay has run, which needs a signal from bh_por that bh_pass does not have as a port, together with the reference's ramp fix.
