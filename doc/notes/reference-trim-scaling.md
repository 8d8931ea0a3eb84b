# Trim steps on a divider of the zero-drift node

The Binharv architecture (Blocks, Reference) asks for a switched string under the zero-drift node, so that a code scales the whole reference. The node that cancels the drift of a Vgs with a PTAT drop sits near 0.64 V, while vref must reach 0.81 to 0.98 V. A gain resistor around that node works at a ratio of 1.3 to 1.5, and its lower part has to change by a factor of two across the range. Binary segments there would give steps from about 0.7% to 2.4%, which the trim search cannot use.

We moved the trim into a current-mode output. The zero-drift voltage is forced across R4 to R7, the resulting current (M14, three units) is copied by M15 (four units), and vref is that current times the output string R8 to R15. The trim segments are the lowest part of that string, with their switches at gnd. vref is then exactly linear in the code, and since every resistor is rhigh the drift does not depend on the code: 31.0, 31.1 and 32.8 ppm/K at codes 8, 4 and 12 at tt, with steps of 1.237% to 1.244% at all three corners (`signoff sim signoff/binharv.toml reference --corner CORNER --samples 0`, schematic).
