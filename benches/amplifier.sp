Error amplifier open-loop gain, held at its operating point by a DC servo

* BIAS
* One unit of the reference's PTAT current into a diode like bh_vref's nbias device.
vsupply vrect 0 {vdd}
ibias vrect nbias 250n
xbias nbias nbias 0 0 sg13_hv_nmos w=1u l=4u ng=1

* INPUTS
* inp is fb and inn is vref in the regulator. The servo closes inn on the output at DC only, so the
* amplifier sits at its balance whatever its offset.
vinp inp 0 dc 0.9 ac 1
lservo out inn 1e6
cservo inn 0 1

xdut vrect 0 inp inn out nbias bh_ota

* LOAD
* The pass device's gate with its share of the Miller capacitor.
cload out 0 5p

.control
set num_threads=1
op
let out_v = v(out)
let offset_mv = 1e3*(v(inn) - v(inp))
print out_v offset_mv
ac dec 10 1 1meg
let gain_db = db(v(out))
let dc_gain_db = gain_db[0]
meas ac unity_hz when gain_db=0 fall=1
print dc_gain_db unity_hz
.endc
.end
