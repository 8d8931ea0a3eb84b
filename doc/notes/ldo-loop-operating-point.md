# Loop bench stuck at 1.027 V in the 1.0 V range

In the 1.0 V range with no load, the loop bench reported vout at 1.027 V with the gate at 1.126 V, and the loop gain never crossed 0 dB. The pass device was not off. It carried its minimum current, as it does in the other cases. Gmin and source stepping had both failed, so ngspice used its transient operating point, which is 10 us of power-up from zero with every source at its full value. At 10 us the no-load start-up overshoot is still decaying, and a transient continued from that point reaches 1.0021 V by 20 us and stays there. Newton started from the 1.027 V state also converges to 1.0021 V. There is therefore no second equilibrium.

Newton fails only in the 1.0 V range at no load, and also in mismatch samples. It converges at once when the Schmitt inverter and output stage of the reset block, which run from vout, are taken out. A nodeset on the bench nodes (vrect, vout, rst_n) does not help reliably. The bench now sets the transient operating point to 100 us with a 10 ns first step, because the default 100 ns step failed with "timestep too small" in three of ten mismatch samples. It also prints fb minus vref at the operating point (balance_mv) and stops with an error when that is over 10 mV, so an unsettled point can no longer pass as a loop measurement.

## Source correction after the repairs

With the wider pass device, the slope-compensated reference and the new reset block merged, the two
fixed corrections of the source left vrect at 1.516 V (40 uA) and 1.084 V (no load, in dropout) in the
1.2 V range at slow_cold, where vdd is 1.3 V. Every operating point there comes from the transient
fallback, and one point can draw a different current from the one before, so two secant steps were not
enough. The bench's new check on vrect (within 10 mV of vdd) stopped both runs instead of giving a
margin for the wrong point. The source is now corrected until vrect is within 2 mV, six operating
points at most: slow_cold gives 75.8 to 92.4 degrees with vrect within 1.2 mV of vdd (`signoff sim
signoff/binharv.toml loop --corner slow_cold --samples 0`, schematic).
