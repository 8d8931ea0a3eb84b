# vref high while vrect ramps

While vrect ramped by 0.375 V/us, vref read 12% above its final value. pgate has to follow vrect, and the current that charges its capacitance to fixed nodes flows through the mirror diode M1, so every PTAT copy grows with the slope. Most of that capacitance was the overlap and drain junction of the K device, then eight 16 um wide units (about 100 fF).

Narrow units (4 um) in the pair brought the error down to about 4% at 0.375 V/us. At the 0.85 V/us of the start-up bench vref still reads 9% high during the ramp, and it settles about 1 us after the ramp ends. The rest comes from pgate and from the copy node of the converter, which carries only 0.1 uA. Blocks that follow vref during the ramp must not rely on it before the reset delay has run.
