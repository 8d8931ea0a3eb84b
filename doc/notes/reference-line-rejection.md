# Line sensitivity of the core

With the 1:8 pair built from 8 um by 1 um units, vref rose by 4.2% between a vrect of 1.1 and 2.0 V. The drain of the wide device sits on pgate and follows vrect, and the short channel let its current grow with that voltage. The converter then amplified the error, because the current of the sense diode is the difference of two larger currents.

Lengthening the pair to 4 um brought the change to 1.7% from 1.1 to 2.0 V, and 0.4% from 1.7 to 2.0 V. The sense pair M11 and M12 went to 8 um for the same reason. A cascode would help further, but at 1.1 V and slow_cold there is no room for one.
