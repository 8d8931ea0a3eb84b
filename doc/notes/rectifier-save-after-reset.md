# Device currents lost after a reset

The first bench printed an M1 reverse charge of 357 fC a cycle and a stack
current of exactly zero. Its save list was written once before the loop, and
ngspice drops the save list on reset, so after the first correction the channel
currents of M1, M2 and M6 were no longer recorded and read back as a single
operating-point value. The save commands now sit inside the loop, before each
transient, and the figures agree with a series probe on M1's drain within 10%
(the probe also carries the drain junction and overlap currents).
