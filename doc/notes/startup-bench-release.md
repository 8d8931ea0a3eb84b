# Start-up bench read reset as released at time zero

The first start-up bench called rst_n released wherever it stood above half of vout. In the first
nanoseconds both are near zero and vout dips a few millivolts below ground, so every run reported a
release at 5 ns and a release error of 100%. Released now also needs vout above 0.3 V, below which no
logic can read rst_n anyway.

The same bench set its supply levels through parameters that named vdd without braces. The sign-off
looks for the corner's {vdd} in the deck to know that the corner supply reaches the circuit, so it
refused every start-up row. The deck now takes the corner supply once, as a parameter set to {vdd}.
