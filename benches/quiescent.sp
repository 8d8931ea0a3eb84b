Binharv quiescent current of the regulator at no load
.param range12=1 code=8 iload=0
.csparam p_setting={range12 > 0.5 ? 1.2 : 1.0}

.include spice/bh_reg.spice

vsupply supply 0 pwl(0 0 2u {vdd})
vsense supply vrect 0
xreg vrect vout 0 range trim3 trim2 trim1 trim0 rst_n bh_reg

* STRAPS
.include benches/straps.inc

* LOAD
iload vout 0 {iload}
cload vout 0 10p

.control
set num_threads=1
save v(vout) i(vsense) v(xreg.fb) v(xreg.vref)
tran 10n 25u 0 10n
linearize v(vout) i(vsense) v(xreg.fb) v(xreg.vref)
let last = length(time) - 1
let window = floor(5u/(time[1] - time[0]))
let iq_ua = mean(i(vsense)[last-window,last])*1e6
let vout_v = mean(v(vout)[last-window,last])
let vout_error_pct = abs(vout_v/p_setting - 1)*100
let balance_mv = 1e3*abs(mean(v(xreg.fb)[last-window,last]) - mean(v(xreg.vref)[last-window,last]))
let vout_pp_mv = 1e3*(vecmax(v(vout)[last-window,last]) - vecmin(v(vout)[last-window,last]))
echo "iq_ua = $&iq_ua"
echo "vout_v = $&vout_v"
echo "vout_error_pct = $&vout_error_pct"
echo "balance_mv = $&balance_mv"
echo "vout_pp_mv = $&vout_pp_mv"
.endc
.end
