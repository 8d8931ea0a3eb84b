Binharv whole front end at mid-scale trim
.param vin_pp=4.2 iload=40e-6 range12=1
.param code=8 start_offset=0


.include spice/bh_reg.spice
.include spice/binharv.spice
.include benches/antenna.inc
.include benches/rf_point.inc
.end
