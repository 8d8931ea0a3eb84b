# Pull-up between two halves of the nulling resistor

As a compromise between driving the gate and driving zc, we split RZ into two 14 kOhm halves and connected MU7 to the node between them. At the three corners this removed the timestep failure and kept every tt row met, with phase margins unchanged (68 to 86 degrees). At fast_hot it was not enough: reset_release_no_load read 10.2% and reset_slow_ramp 13.0%.

In one mismatch sample at tt (1.0 V range, no load) the loop bench then found fb 32 mV below vref at the operating point. A transient from that point showed a sustained relaxation of vout between 0.91 V and 1.02 V, with the pull-up and the gate pull-down taking turns. The unsplit resistor settles in the same sample at 1.0014 V. We reverted the change.
