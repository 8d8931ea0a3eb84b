# Ringing converter loop

The first converter forced the zero-drift voltage with a loop of three stages: M10 against a PTAT current source, an inverting NMOS, and the PMOS mirror back into the zero node. Both the drain of M10 and the zero node had megaohm impedances, so the loop had two low poles and vref swung between 0.3 and 1.6 V after start-up. A 1 pF Miller capacitor across M10 stopped the oscillation, but the zero node then recovered from its start-up overshoot only through R4 to R7, and vref had not settled after 10 us.

The drain of M10 now shares the PTAT current with a diode (M11), and only the excess over M10 is mirrored into the zero node. The sense node is low impedance, the zero node is the single dominant pole, and no compensation capacitor is needed. A current step on the zero node rings out within about 1 us.
