# Headroom detector fooled by a weak nbias

When vrect stays near 0.9 V the reference can be starved, vout regulates low and fpor still exceeds vref, so the comparator alone would release reset. The detector therefore checks vrect on its own. It passes half an nbias unit through a PMOS diode (M12, like the core mirror of bh_vref) and a PTAT drop (R1 to R5), and copies that current against a quarter unit (M15 against M16 to M19). It reads ready once the stack can carry its current, which needs a vrect of Vsg plus the drop.

Our first version had a 0.4 MOhm drop and compared against half a unit. It read ready at 0.69 to 0.75 V, because a core that is barely running gives nanoamp currents, and at those currents every stack has headroom. A 4.6 MOhm drop now moves the threshold to 1.007 V at slow_cold, 0.983 V at tt and 0.995 V at fast_hot, where vref is within 2.2% of its final value. The threshold stays below the 1.06 V that slow_cold reaches at 3.6 Vpp. At tt and fast_hot the detector still reads ready for a moment near 0.6 V, while nbias is only nanoamps. vout is then near zero, and the delay is cleared again as soon as the core conducts.
