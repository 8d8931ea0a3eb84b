# vref high while vrect ramps

The first core read high whenever vrect moved. In the reference bench (`signoff sim signoff/binharv.toml reference --corner CORNER --samples 0`, schematic) vref peaked 19.7% above its final value during the 2 us ramp at tt, 21.6% at slow_cold and 9.7% at fast_hot, and a fall of vrect by 0.5 V in 0.5 us pulled it down by 12.9% at tt. The output followed it: the startup bench put vout 13.8% (1.2 V range) and 17.5% (1.0 V range) above its final value at tt, and 21.1% and 18.8% at fast_hot.

pgate and copy sit a diode drop below vrect, so every bit of their capacitance to ground (the drain of M6, the overlap of the copies onto zero and vref) has to be charged through M1 or M13 while vrect moves, and the mirrors hand that current on to every copy. In a scratch run that ramped vrect from 1.2 to 2.0 V at 0.85 V/us after settling, the PTAT current read 10% high and vref 8.9% high at tt. A capacitor from vrect to pgate or to copy does nothing here, because both of its ends move together; we tried 50 to 150 fF and the ramp error did not change.

C4 (58 fF) now injects its own ramp current into degen, in series with R16. That current flows in R1 next to the PTAT current, and the core answers by lowering its own current by about the same amount. Both the parasitic charging current and the injected one scale with the slope and not with the bias, so one value holds at all three corners. R16 (about 270 kOhm, 16 ns with C4) is there for the solver only: without it the loop bench's transient operating point stopped with "timestep too small" at tt, no load, 1.0 V range. At 100 kOhm one mismatch sample each of the quiescent and startup benches at tt stopped the same way just as rst_n released, which is the stop at the reset trip (see the note on the time step collapse at the Schmitt trip) and moves with the mismatch draw. At 270 kOhm every sample runs.

| figure, reference bench | before tt | before slow_cold | before fast_hot | now tt | now slow_cold | now fast_hot |
|---|---|---|---|---|---|---|
| vref_step_dip_pct, 0.5 V in 0.5 us (at slow_cold 1.3 to 1.1 V) | 12.9 | 7.1 | 8.6 | 3.4 | 1.9 | 2.3 |
| vref_peak_pct, 2 us ramp from 0 V | 19.7 | 21.6 | 9.7 | 10.9 | 0.3 | 15.2 |

The step figure includes the DC line change of about 0.7%. What is left of the ramp peak is the spike at the moment the core starts, which has a cause of its own (see the note on the start-up spike).
