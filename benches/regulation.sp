Binharv regulation at the applied trim code
.param vin_pp=4.2 iload=40e-6 range12=1
.param trim=8
.param code={trim}

* Starting guesses for the source and the rectified node, refined by the runs themselves.
.param emf_per_vpp=0.227 vrect_per_vpp=0.33

.include spice/bh_reg.spice
.include spice/binharv.spice
.include benches/antenna.inc
.include benches/rf_point.inc
.end
