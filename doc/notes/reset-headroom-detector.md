# Headroom detector fooled by a weak nbias

When vrect stays near 0.9 V the reference can be starved, vout regulates low and fpor still exceeds vref, so the comparator alone would release reset. The detector therefore checks vrect on its own. It passes half an nbias unit through a PMOS diode (M12, like the core mirror of bh_vref) and a PTAT drop (R1 to R5), and copies that current against a quarter unit (M15 against M16 to M19). It reads ready once the stack can carry its current, which needs a vrect of Vsg plus the drop.

Our first version had a 0.4 MOhm drop and compared against half a unit. It read ready at 0.69 to 0.75 V, because a core that is barely running gives nanoamp currents, and at those currents every stack has headroom. A 4.6 MOhm drop (five segments of 310 um) then moved the threshold to 1.007 V at slow_cold, 0.983 V at tt and 0.995 V at fast_hot, where vref is within 2.2% of its final value. The detector still read ready near 0.6 V while nbias carried nanoamps; at fast_hot vout was not near zero then, and a slow rise released reset there (doc/notes/reset-slow-return.md). The drawn rectifier also leaves less vrect at 3.6 Vpp than the schematic's 1.06 V (doc/notes/reset-low-range-release.md). The segments are now 270 um, and a check of vref holds ready low until the reference is up; both are described in those two notes.

## Mismatch sample 4 in the 1.0 V range

In the CI run of commit 39e7263, mismatch sample 4 at tt held reset at its RF point at 3.6 Vpp in
the 1.0 V range (20 uA, code 7), in all three attempts, so vout_10_mismatch and drift_10_mismatch have
no figure for it. ready sat at 0.14 V with vrect at 1.043 V. A DC sweep of vrect on the whole front
end with that run's header and netlist (so with the same mismatch draw) puts this sample's threshold at
1.075 V, against 0.983 V without mismatch. The draw of bh_por moved when bh_pass gained two devices,
which is why the sample passed in the run before.

One attempt: the five rhigh segments at 186 um instead of 310 um put the threshold at 0.92 V in that
sample and 0.845 V without mismatch. The startup bench (`signoff sim signoff/binharv.toml startup
--samples 0 -j 5`) then released reset on slow ramps while vref was still low and vout far from its
value: reset_slow_ramp 13.4%, reset_fade 20.2%, reset_ramp_100us 26.8% and reset_ramp_1ms 45.6%, each
against 10%. So it is not kept.

The threshold had to stay above about 0.95 V, where vref has settled, and below the 1.04 V that the
1.0 V range leaves at 3.6 Vpp, in every sample. With segments of 270 um and the reference check
(doc/notes/reset-low-range-release.md), the window moved down: reset may be released from about
0.92 V, where vout in dropout is within 10% of its final value in the 1.0 V range, and `ready` no
longer needs a settled vref. `signoff sim signoff/binharv.toml regulation --corner tt --samples 4
--at vin_pp=3.6 --at range12=0 --at iload=20e-6` then gives sample 4 at code 7 with vout at 0.9932 V
and rst_n released, and samples 1 to 3 at 0.9928 to 0.9991 V.
