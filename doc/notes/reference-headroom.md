# vref at low vrect

In the 1.0 V range at 3.6 Vpp the rectified node sits near 1.0 V. The reference bench (`signoff sim signoff/binharv.toml reference --corner CORNER --samples 0`, schematic) sweeps a DC vrect and prints the spread of vref over 1.0 to 2.0 V (vref_line_pct) and over 1.3 to 2.0 V (vref_line13_pct), both relative to the largest value in the range.

| corner | 1.0 to 2.0 V, first cut | now | 1.3 to 2.0 V, first cut | now |
|---|---|---|---|---|
| tt | 2.84% | 2.19% | 1.10% | 0.90% |
| slow_cold | 3.52% | 2.88% | 1.23% | 1.01% |
| fast_hot | 3.02% | 2.55% | 1.07% | 0.86% |

The aim of 0.5% from 1.0 V to 2.0 V is missed at every corner. Most of the sag sits below 1.1 V. At vrect = 1.0 V, M15 has 0.1 V across it at code 8 (0.07 V at slow_cold before trim). A near-weak-inversion PMOS needs 4 to 5 thermal voltages for its current to come within 1% of saturation, and the sense branch (M4 into M11) has 0.25 V left at slow_cold. Above 1.3 V the PTAT current rises with vrect through the output conductance of M2 and the drain of M6, and the converter passes that on.

The 4 um core devices (see the note on the spread) took about 0.2% off both figures. Copy units with W/L of 2 instead of 1 (7 by 3.6 um) moved the 1.0 to 2.0 V spread at tt from 2.32% to 2.13% in a scratch run, and W/L of 0.64 made it 2.61%. A cascode on the PMOS side needs about 0.15 V more than vrect has at 1.0 V, and a lower vref would change the amplifier's common mode, so neither was tried. The figure stays open for the 1.0 V range at 3.6 Vpp.
