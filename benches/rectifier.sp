Rectifier bench: bh_rect and bh_cstore from the antenna at a forced load

.param vin_pp=4.2 iload=48e-6 probes=1

.include $ROOT/benches/antenna.inc

xstore vrect 0 bh_cstore

.include $ROOT/benches/rectifier.inc

.end
