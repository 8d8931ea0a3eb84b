# Swapped amplifier inputs hidden by the start-up paths

The planted fault that swaps bh_ota's inputs was first aimed at phase_margin. With positive feedback
the loop bench has no operating point in regulation, so every run stops with an error and gives no
figure, which is no catch. The quiescent bench then showed why the fault is easy to miss: the pass
device's start-up paths act as a two-sided comparator loop and hold vout 2.4% from its setting at tt
(1.168 V and 0.976 V), so the output looks regulated to any row with a window of a few percent.

What the fault does move is the balance of the loop. A working amplifier holds fb within its offset of
vref (0.44 mV at tt, and 7.4 mV in the worst mismatch sample seen), while the start-up comparators act
only about 3% away, which put fb 21.7 to 23.9 mV from vref with the inputs swapped. The quiescent bench
now prints that balance, and the row loop_balance holds it to 10 mV at every corner. The fault is
planted in both the schematic and the layout script, as a designer who drew from the wrong schematic
would, so LVS still matches and the row has to catch it.
