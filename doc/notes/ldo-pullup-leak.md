# Pull-up comparator leaking at fast_hot

At fast_hot the measured loop gain fell to 40 dB, against 72 dB at the same corner before the start-up paths were added. The pull-up comparator held its output node only 0.14 V above gnd at 85 C, because the steady share of the fb-side device came close to the threshold current and the short (0.5 um) mirror device copied it with extra current from its higher drain voltage. The few nanoamps that then reached the gate depended on fb, which makes a second feedback path into the gate, where the impedance is very high. That path took over the loop at low frequency.

We raised the width ratio of the pull-up pair to 6, which moves its threshold to 3% above target, and lengthened the mirror to 1 um. The pull-up now passes under 0.1 nA at balance at every corner, and the loop gain at fast_hot is back to 57 dB.
