# Dropout in the 1.0 V range at 3.6 Vpp

At 3.6 Vpp, 20 uA and code 8 in the 1.0 V range, the regulator ran in dropout at its own input even at tt. The landed circuit gave vout 0.982 V from a vrect of 1.026 V (`signoff sim signoff/binharv.toml function --corner tt --samples 0 --at vin_pp=3.6 --at iload=20e-6 --at range12=0`, schematic), with the gate held at 0.315 V and 12.7 dB of loop gain. Trim could not lift a low sample there.

We changed these devices:

| cell | device | was | now | reason |
|---|---|---|---|---|
| bh_pass | MP | 80 um / 0.5 um, 8 fingers | 320 um / 0.5 um, 32 fingers | 2.5 mV drop at 22 uA with the gate at gnd, slow_cold |
| bh_pass | CR (new) | none | 10 pF cap_cmim, vrect to zc | keeps the fast_hot start-up rows within 10% with the wider MP |
| bh_rect | M4, M8 | 120 um, 12 fingers | 240 um, 24 fingers | about 20 mV more vrect at slow_cold, 3.6 Vpp |
| bh_rect | D2, D4 (isolbox) | 17 x 14 um | 24 x 20 um | p-well follows the wider diodes |

## Results

All from the schematic at code 8:

| case | command | vrect | vout |
|---|---|---|---|
| slow_cold, 3.6 Vpp, 20 uA, 1.0 V range | `signoff sim signoff/binharv.toml function --corner slow_cold --samples 0 --at vin_pp=3.6 --at iload=20e-6 --at range12=0` | 1.002 V | 0.991 V |

At tt the same command, at 3.6 Vpp and again at 3.61 Vpp, ends with no steady state. The RF point's fourth run leaves a residual of 2.7 mV against its 2 mV, with vout at 0.993 V and vrect moving from 1.043 V to 1.050 V. Its starting drive and vrect were fitted to the narrower diodes.

At slow_cold the margin to the 0.96 V limit is now 3.1%. Code 8 reads 1.030 V there from a vrect of 1.3 V, so the output at 3.6 Vpp is still set by the dropout and not by trim.

At tt the loop is now out of dropout. A DC sweep of bh_reg from a forced vrect at 20 uA and tt gives:

| code | vrect 1.30 V | vrect 1.05 V | vrect 1.025 V | gate at 1.05 V |
|---|---|---|---|---|
| 8 | 0.994 V | 0.988 V | 0.987 V | 0.45 V |
| 12 | 1.043 V | 1.031 V | 1.016 V | 0.41 V |
| 15 | 1.079 V | 1.042 V | 1.017 V | 0.33 V |

Code 12 now lifts vout by 4.4% at a vrect of 1.05 V, against 1.2% before, so a low sample can be trimmed up. The step from 1.3 V down to 1.05 V at code 8 is the reference's own sag at low vrect.

## Attempts that were dropped

- An input pair of 10 um / 4 um in place of 20 um / 2 um (same area, higher Vgs) lowered the amplifier's tail by 24 mV at slow_cold but the gate by only 8 mV, and vout gained about 1 mV at a vrect of 1.0 V. The output floor sits a few thermal voltages above the tail, and the tail sits at fb minus the pair's Vgs, so a lower floor needs another output stage. The narrow pair also slowed the loop at fast_hot, where reset_release_no_load in the 1.0 V range read 11.1%.
- MP at 320 um without CR read 10.1% on reset_release at fast_hot in the 1.2 V range, and MP at 240 um 10.2% (doc/notes/ldo-slow-ramp-recovery.md).

## Costs

The wider diodes raised the rectifier's input capacitance from 127.5 fF to 241 fF on a deck that drives the pins from an ideal differential source of 2.1 V peak at tt with 48 uA on vrect. Scaled to the 137 fF that the antenna network was tuned for, this is 259 fF, and the matching inductor in the antenna model went from 220 nH to 116 nH. Without that change the pins reached only 1.1 Vpp on the first run and the drive search failed.

The efficiency at tt, 4.2 Vpp and 40 uA is 21.8% (`signoff sim signoff/binharv.toml regulation --corner tt --samples 0 --at vin_pp=4.2 --at iload=40e-6 --at range12=1`), which misses the 22% stretch row. CR adds about 6700 um2 of cap_cmim.
