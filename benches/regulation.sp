Binharv regulation at the applied trim code
.param vin_pp=4.2 iload=40e-6 range12=1
.param trim=8
.param code={trim}


.include spice/bh_reg.spice
.include spice/binharv.spice
.include benches/antenna.inc
.include benches/rf_point.inc
.end
