# Dropout in the 1.0 V range at 3.6 Vpp

At 3.6 Vpp, 20 uA and code 8 in the 1.0 V range, the regulator ran in dropout at its own input even at tt. The landed circuit gave vout 0.982 V from a vrect of 1.026 V (`signoff sim signoff/binharv.toml function --corner tt --samples 0 --at vin_pp=3.6 --at iload=20e-6 --at range12=0`, schematic), with the gate held at 0.315 V and 12.7 dB of loop gain. Trim could not lift a low sample there.

We changed three devices:

| cell | device | was | now | reason |
|---|---|---|---|---|
| bh_pass | MP | 80 um / 0.5 um, 8 fingers | 320 um / 0.5 um, 32 fingers | 2.5 mV drop at 22 uA with the gate at gnd, slow_cold |
| bh_rect | M4, M8 | 120 um, 12 fingers | 240 um, 24 fingers | about 20 mV more vrect at slow_cold, 3.6 Vpp |
| bh_rect | D2, D4 (isolbox) | 17 x 14 um | 24 x 20 um | p-well follows the wider diodes |
| bh_ota | M1, M2 | 20 um / 2 um | 10 um / 4 um | higher Vgs lowers the tail and the output floor, same area for the same offset |

The results, all from the schematic at code 8:

| case | command | vrect | vout |
|---|---|---|---|
| slow_cold, 3.6 Vpp, 20 uA, 1.0 V range | `signoff sim signoff/binharv.toml function --corner slow_cold --samples 0 --at vin_pp=3.6 --at iload=20e-6 --at range12=0` | 1.003 V | 0.994 V |
| tt, 3.61 Vpp, 20 uA, 1.0 V range | the same with `--corner tt --at vin_pp=3.61` | 1.049 V | 0.992 V |

At tt and 3.6 Vpp the first correction run stopped with "timestep too small" on the antenna node (xant.bp), so the point was repeated at 3.61 Vpp.

At tt the loop is now out of dropout. A DC sweep of bh_reg from a forced vrect at 20 uA puts the gate at 0.41 V for a vrect of 1.025 V, and vout there is 0.985 V against 0.994 V at 1.3 V and 1.000 V at 1.7 V. The remaining shortfall at tt is the reference's own sag at low vrect, so a low sample can now be trimmed up.

At slow_cold the same sweep gives vout 1.014 V from 1.025 V and 0.991 V from 1.000 V, with the gate at 0.21 V and the amplifier's tail at 0.17 V. The narrower input pair lowered the tail by 24 mV but the gate by only 8 mV, and vout gained about 1 mV at a vrect of 1.0 V. The output floor sits a few thermal voltages above the tail, and the tail sits at fb minus the pair's Vgs, so a lower floor needs a different output stage rather than a different pair. The margin to the 0.96 V limit at slow_cold is now 3.4%.

The wider diodes raised the rectifier's input capacitance from 127.5 fF to 241 fF on a deck that drives the pins from an ideal differential source of 2.1 V peak at tt with 48 uA on vrect. Scaled to the 137 fF that the antenna network was tuned for, this is 259 fF, and the matching inductor in the antenna model went from 220 nH to 116 nH. Without that change the pins reached only 1.1 Vpp on the first run and the drive search failed.
