# Core that fell back to zero current

In simulation the zero-current state of the beta multiplier is stable, so the core starts only if the kick carries it well into its own operating region. Our first core used 32 um by 8 um units in the 1:8 pair, which put about 2.5 pF on ngate. The kick (M8, pulling pgate down) was cleared by a device on nbias, and it let go at 2 us while ngate was still at 40 mV. The core then decayed towards zero over tens of microseconds. A PMOS kick into ngate, held by a capacitor and cleared by a copy of the core current, failed in the other direction once pgate was made lighter, most likely because pgate lags vrect during the ramp and the copy charged the kick's gate before the core ran.

The pair now uses 4 um by 4 um units, the kick pulls pgate down through a 0.5 um by 2 um device and is cleared by M9 on ngate, which rises only once the core conducts. With the larger mirror and copy devices that the spread needed (see the note on the untrimmed spread), vref is within 1% of its final value 2.8 us after the start of a 2 us ramp at tt, 3.1 us at slow_cold and 2.3 us at fast_hot (reference bench, `signoff sim signoff/binharv.toml reference --corner CORNER --samples 0`, schematic).
