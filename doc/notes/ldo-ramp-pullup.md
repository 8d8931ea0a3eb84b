# Start-up pull-up sensed through a capacitor

The first start-up pull-up took its bias from a 1.5 pF cap_cmim between vrect and a diode-connected NMOS, so that its current followed dVrect/dt and was zero in steady state. After the ramp the diode node could only discharge through the diode itself, and its current fell as 1/t instead of stopping. Mirrored with a gain of 40, the tail still gave about 1 uA of pull-up several microseconds later. That cancelled the gate pull-down, and vout crept towards its target for more than 10 us.

We dropped the capacitor. The pull-up now compares fb with vref in a pair that carries four of the seven bleed units, so it needs no bias of its own and is off in steady state.
