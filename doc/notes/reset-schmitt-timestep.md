# Time step collapse at the Schmitt trip

At fast_hot in the 1.0 V range with no load, the startup bench stopped at 2.25 us with "timestep too small, trouble with node vrect", and reset was never released. The run died exactly as the Schmitt inverter on the delay node tripped. The delay node was at 0.72 V, hold was falling from vout and the step had shrunk to 1e-20 s. Two mismatch samples of the loop bench stopped with the same message in their transient operating point. One of them (sample 1 at no load in the 1.0 V range) still does after the fix below, so that failure has a cause of its own.

The collapse needs both feedback devices. With either M25 or M28 taken out, or with a plain inverter, the run passes the trip. We kept both and made the NMOS feedback weak instead (M28 at 0.5/2 um instead of 0.5/0.45 um). The rising threshold at tt and 1.0 V then falls from 0.66 V to 0.63 V, and the falling threshold stays at 0.38 V.

The lower threshold shortened the delay at fast_hot from 1.17 us to 0.97 us, and the startup bench then released reset 65 ns earlier, further up the overshoot. We enlarged C2 from 26 by 26 um to 29 by 29 um, which brings the delay at fast_hot back to 1.19 us. The delay at slow_cold grows from 4.1 us to 4.6 us. The delays are measured with an ideal output step to 1.0 V and the reference running.

The six-transistor Schmitt inverter was later replaced, because the same collapse stopped most 1 ms vrect ramps at the release (see the note on slow ramps stopped at the reset trips). The inverter on the delay node has no feedback of its own now, and its hysteresis comes from a quarter-unit sink (M25) that M28 connects to the delay node while hold is high.
