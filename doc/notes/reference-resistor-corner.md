# Drift set by the resistor corner

The PTAT current, and with it the bias of M10, scales with 1/R. While the pair and M10 ran in moderate inversion, that changed the slope of Vgs enough to move the drift of vref by about 0.4 mV/K between res_wcs and res_bcs, so fast_hot and slow_cold drifted by about 2% over temperature while tt was flat.

M10 is now 8 um by 1 um and deep in weak inversion, where the slope of Vgs depends only logarithmically on its current. The remaining split between the resistor corners is about 0.2 mV/K. We centre the drift at -30 ppm/K at tt, which gives boxes of 95 ppm/K at both slow_cold and fast_hot over -20 to 85 C. The shift from 27 C to the corner's own temperature stays under 0.8%.
