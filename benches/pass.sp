Pass device dropout with its gate pulled to gnd

* BIAS
* One unit of the reference's PTAT current into a diode like bh_vref's nbias device, vref at its
* nominal value and fb held at vref, as at the regulator's balance.
vsupply vrect 0 {vdd}
ibias vrect nbias 250n
xbias nbias nbias 0 0 sg13_hv_nmos w=1u l=4u ng=1
vref vref 0 0.9
vfb fb 0 0.9

* The gate is driven hard to gnd, so the device is fully on whatever the start-up paths do.
vgate gate 0 0

xdut vrect 0 gate vout fb vref nbias bh_pass

* LOAD
iload vout 0 40u
cload vout 0 10p

.control
set num_threads=1
op
let dropout_mv = 1e3*(v(vrect) - v(vout))
let vout_v = v(vout)
let gate_ua = -1e6*i(vgate)
print dropout_mv vout_v gate_ua
.endc
.end
