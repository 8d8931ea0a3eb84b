Binharv start-up and reset from a ramped rectified node
.param range12=1 code=8
.param iload={range12 > 0.5 ? 40e-6 : 20e-6}
.param profile=0
.param supply={vdd}
.param tstop={profile > 1.5 ? 230u : (profile > 0.5 ? 40u : 15u)}
.csparam p_range12={range12}
.csparam p_profile={profile}
.csparam p_tstop={tstop}

.include spice/bh_reg.spice

* SUPPLY PROFILES
* 0: 0 to vdd in 2 us. 1: a slow approach that stalls at 0.95 V for 20 us. 2: the 2 us ramp, then a
* slow fade from 15 us to 215 us down to 0.85 V, as a tag moving away from the reader.
.param level1={profile > 0.5 && profile < 1.5 ? 0.95 : supply}
.param hold={profile > 1.5 ? 15u : (profile > 0.5 ? 22u : 3u)}
.param turn={profile > 1.5 ? 215u : (profile > 0.5 ? 24u : 4u)}
.param level2={profile > 1.5 ? 0.85 : supply}
vramp source 0 pwl(0 0 2u {level1} {hold} {level1} {turn} {level2})
rsource source vrect 2k
xcstore vrect 0 bh_cstore

* DEVICE UNDER TEST
xreg vrect vout 0 range trim3 trim2 trim1 trim0 rst_n bh_reg

* STRAPS
.include benches/straps.inc

* LOAD
* The load current follows the output up from zero, as a tag's logic does, so it never pulls vout negative.
bload vout 0 i={iload}*min(max(v(vout),0)/0.5,1)
cload vout 0 10p

.control
set num_threads=1
save v(vrect) v(vout) v(rst_n) v(xreg.vref)
tran 5n $&p_tstop 0 5n
linearize v(vrect) v(vout) v(rst_n) v(xreg.vref)

let points = length(time)
let index = vector(points)
let last = points - 1
let step = time[1] - time[0]
let tail = floor(0.5u/step)

* REFERENCE
let vref_final = mean(v(xreg.vref)[last-tail,last])
let vref_out = abs(v(xreg.vref) - vref_final) gt 0.01*vref_final
let vref_settle_us = (vecmax(vref_out*index) + 1)*step*1e6

* OUTPUT
* The regulated value is taken at the end for the up ramps, and before the fade for profile 2, whose
* settling is judged only up to then.
let reference_index = last
let settle_limit = points
if p_profile > 1.5
  let reference_index = floor(14u/step)
  let settle_limit = reference_index
end
let regulated = mean(v(vout)[reference_index-tail,reference_index])
let vout_out = (abs(v(vout)/regulated - 1) gt 0.04) * (index lt settle_limit)
let vout_settle_us = (vecmax(vout_out*index) + 1)*step*1e6

* RESET
let released = (v(rst_n) gt 0.5*v(vout)) * (v(vout) gt 0.3)
if vecmax(released) < 0.5
  echo "error: rst_n never released"
  quit 1
end
let error_pct = abs(v(vout)/regulated - 1)*100
let release_error_pct = vecmax(error_pct*released)
let first_release = vecmax(released*(points - index))
let release_us = (points - first_release)*step*1e6
let overshoot_pct = (vecmax(v(vout))/regulated - 1)*100

echo "vref_settle_us = $&vref_settle_us"
echo "vout_settle_us = $&vout_settle_us"
echo "release_error_pct = $&release_error_pct"
echo "release_us = $&release_us"
echo "overshoot_pct = $&overshoot_pct"
echo "vout_final_v = $&regulated"
echo "vref_final_v = $&vref_final"
.endc
.end
