Divider ratios in both ranges
.param range12=1
.param setting={range12 > 0.5 ? 1.2 : 1.0}
.csparam p_setting={setting}

vout vout 0 {setting}
rrange range vout_or_gnd 10k
vrangeset vout_or_gnd 0 {range12 > 0.5 ? setting : 0}
xdut vout 0 range fb fpor bh_div

* Loads of the next stages: the amplifier's input and the reset comparator's input.
cfb fb 0 0.2p
cfpor fpor 0 0.05p

.control
set num_threads=1
op
let ratio = v(fb)/v(vout)
let ratio_error_pct = abs(v(fb)/0.9*p_setting/v(vout) - 1)*100
let tap_pct = 100*v(fpor)/v(fb)
let current_ua = -1e6*i(vout)
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
echo "tap_pct = $&tap_pct"
echo "current_ua = $&current_ua"
.endc
.end
