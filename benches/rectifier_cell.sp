Rectifier cell bench: bh_rect alone from the antenna at a forced load

* Device currents are not probed, since the extracted devices are renumbered.
.param vin_pp=4.2 iload=48e-6 probes=0

.include $ROOT/benches/antenna.inc

* An ideal storage capacitor of bh_cstore's value, so that the row judges the rectifier alone.
cstore vrect 0 29.4p

.include $ROOT/benches/rectifier.inc

.end
