# Antenna network detuned by a cell change

The matching inductor was first set to 190 nH for the 158 fF the pins showed with
M4 and M8 drawn in 24 fingers. Redrawing them in 12 fingers cut the input
capacitance to 137 fF, and with 190 nH the bench needed 12% more drive to reach
4.2 Vpp at slow_cold. We retuned the inductor to 220 nH.

The wider-diode attempt showed the limit of this. With 240 um diodes the input
capacitance rose to 227 fF, and with the inductor left at 220 nH the pins reached
only 1.9 Vpp, which the drive search could not recover from in three corrections.
The inductor must be retuned whenever the rectifier's input capacitance moves by
more than about 10%.

The diodes were doubled again for the 1.0 V range (doc/notes/ldo-low-range-dropout.md). The input capacitance then rose from 127.5 fF to 241 fF on a deck that drives the pins from an ideal source at tt, which scales the 137 fF above to 259 fF, and the inductor was retuned to 116 nH.
