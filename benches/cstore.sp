Storage capacitor value at the corner's vdd
.param cell_dc={vdd}

vsource plate 0 dc {cell_dc} ac 1
xdut plate 0 bh_cstore

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_pf = abs(i(vsource))/(2*pi*1e6)*1e12
echo "c_pf = $&c_pf"
.endc
.end
