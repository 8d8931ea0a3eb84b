# Output clamp while the reference is missing

Before vref and nbias exist, the amplifier and both bleed comparators are dead, so the pass device simply follows vrect. We added a clamp that needs no bias. Our first version was a PMOS from vout with its gate on vref, which pulls the gate up once vout exceeds vref by a threshold. It only protected the 1.2 V range. With the reference held back to 2.5 us at fast_hot, vout reached 1.15 V in the 1.0 V range. It also leaked 27 nA into the gate at fast_hot in normal operation.

The clamp (MQ1) now has its source on fb and its body on vrect. Its gate-source voltage is zero in regulation, and the body effect keeps the leakage low. It acts in both ranges. It is still a coarse limit, at about vref plus one PMOS threshold on fb, and it covers a late reference only partly.
