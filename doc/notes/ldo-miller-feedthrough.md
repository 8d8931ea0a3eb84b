# No-load overshoot from the start-up pull-up

With no load, vout overshot its target by 17% at tt and 28% at fast_hot after a 2 us ramp of vrect, and it took 8 us to recover. Whenever the pull-up raised the gate, the same charge went through the Miller capacitor into vout. With no load the pass device had only its 3.8 uA of minimum current to give up, so it could not absorb that charge. The rise of vout lifted fb further above vref, which kept the pull-up on until the gate reached vrect.

The pull-up now drains a matched current from vout through its own switch (MU8, MU9), so the charge pushed through Cc is taken out again. The no-load overshoot at tt fell to 2.8%.
