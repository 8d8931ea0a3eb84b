# Reset on a load step

The step bench feeds vrect from a source behind 34 kOhm, the rectifier's slope near full load, and
steps the load between 20 and 40 uA. With bh_pass drawn (diode load on up2, Cc 12.8 pF, Cr 8 pF) we
reran its decks from `signoff sim signoff/binharv.toml step --samples 0 -j 4` by ngspice with rst_n
written out. Reset asserts on both steps:

| corner, range | step up: vout at worst | reset low | step down: vout at worst | reset low |
|---|---|---|---|---|
| tt, 1.0 V | -12.2% | 12.6 us | +10.1% | 2.8 us |
| tt, 1.2 V | -11.7% | 12.4 us | +9.8% | 2.4 us |
| slow_cold, 1.2 V | -13.3% | 23.9 us | +10.5% | 4.6 us |
| fast_hot, 1.2 V | -9.9% | 5.7 us | +8.9% | 0.7 us |

The cause is the slope detector of the reset block (doc/notes/reset-carrier-loss.md). The storage
capacitor is 29 pF, so a change of 20 uA moves vrect at about 0.7 V/us, far above the 0.03 V/us
falling and 0.17 V/us rising thresholds that catch a carrier loss in time. A load step and the start
of a carrier loss look the same to it for the first microsecond, since both pull vrect at the load
current over the storage capacitance.

On the step up the output does leave its 10% window, so a reset there is defensible, but it is held
for up to 24 us, the slope detector's recovery and the full delay. On the step down the output stays
within about 10% and the reset is spurious. A tag whose logic draws more current when reset is
released could oscillate through reset. No row judges this yet, and it stays open in signoff/pending.
Levers we see are a slope threshold that scales with the headroom of vrect over vout, and a larger
storage capacitor, which bh_cstore's area limits.
