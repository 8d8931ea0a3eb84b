# Untrimmed spread of vref

Twenty mismatch runs of the first reference at tt (`signoff sim signoff/binharv.toml reference --corner tt --samples 20`, schematic) gave vref from 0.849 to 0.976 V at code 8, a sigma of 3.9%. The trim reaches -10% to +8.75%, so the top sample at +8.4% left almost no code in hand.

We found the devices that set the spread from the operating point of bh_vref alone at tt, with the kit's mismatch libraries and seeds 1 to 20, in scratch copies of the netlist where every instance outside one group had mm_ok=0.

| group | sigma of vref, first cut | now |
|---|---|---|
| M14 and M15 (copy ratio into zero and into the output string) | 3.6% | 1.2% |
| M1 and M2 (core mirror) | 1.5% | 0.8% |
| M11 and M12 (sense mirror) | 1.0% | 0.8% |
| M4 (PTAT feed of the stack) | 0.8% | 0.4% |
| M5 and M6 (pair) | 0.7% | 0.8% |
| M13 | 0.6% | 0.3% |
| M10, R1, R2 to R7, output string | 0.3% or less each | unchanged |

The converter loop holds zero, not the current into it, so the ratio of M15 to M14 goes straight into vref, and at 0.1 uA per unit both devices run near weak inversion (gm/Id of 16/V). We moved the copies from 2 by 2 um units to 4.5 by 4.5 um units (M13 one, M14 three, M15 four) and the core mirror and M4 from 4 by 2 um to 8 by 4 um. M14 now carries 0.28 uA into a zero string of two thirds of the old value, which keeps the zero node fast enough for the larger copy node. The reference draws 1.55 uA at tt against 1.46 uA before.

Over 100 such runs the sigma went from 3.96% to 2.07%. The signoff run above now gives 0.852 to 0.940 V (sigma 2.3%, a different draw because the netlist has more instances), well inside the trim range. The steps stay at 1.237% to 1.244% at every corner, so the half-step residual of the search is unchanged.

The pair and the sense mirror were left alone. Larger units there load ngate and sense, and in a trial with 1.5 times their area the output overshoot at fast_hot rose from about 11% to 14%. The copy units were not made larger than 20 um2 for the same reason at slow_cold (see the note on the start-up spike).
