Binharv start-up and reset from a ramped rectified node
.param range12=1 code=8
.param iload={range12 > 0.5 ? 40e-6 : 20e-6}
.param profile=0
.param supply={vdd}
.param tstop={profile > 6.5 ? 1.1m : (profile > 5.5 ? 10.05m : (profile > 4.5 ? 1.05m : (profile > 3.5 ? 110u : (profile > 2.5 ? 42u : (profile > 1.5 ? 230u : (profile > 0.5 ? 40u : 15u))))))}
* The 230 us fade takes a 20 ns step, which gives its figures to within 0.02 points of a 5 ns step, the
* step of the other short profiles, at about a third of the CPU. The 10 ms ramp takes 0.4 us and the
* slow return 200 ns, with a time point every 20 ns through its fall: at 1 us, and at 50 to 110 ns
* through the fall, ngspice stopped with a time step too small where the reset block trips
* (doc/notes/reset-slow-return.md).
.param tstep={profile > 6.5 ? 200n : (profile > 5.5 ? tstop/25000 : (profile > 4.5 ? tstop/10000 : (profile > 3.5 ? tstop/5000 : (profile > 1.5 && profile < 2.5 ? 20n : 5n))))}
.csparam p_range12={range12}
.csparam p_profile={profile}
.csparam p_tstop={tstop}
.csparam p_tstep={tstep}

.include spice/bh_reg.spice

* SUPPLY PROFILES
* 0: 0 to vdd in 2 us. 1: a slow approach that stalls at 0.95 V for 20 us. 2: the 2 us ramp, then a
* slow fade from 15 us to 215 us down to 0.85 V, as a tag moving away from the reader. 3: the 2 us ramp,
* the carrier lost at 15 us and back from 30 us. 4, 5 and 6: linear ramps to vdd in 100 us, 1 ms and
* 10 ms. 7: the 2 us ramp, down to 0.5 V from 15 us to 20 us, held there and back to vdd over 1 ms from
* 40 us, as a tag that recovers slowly from a fade.
.param rise={profile > 6.5 ? 2u : (profile > 5.5 ? 10m : (profile > 4.5 ? 1m : (profile > 3.5 ? 100u : 2u)))}
.param level1={profile > 0.5 && profile < 1.5 ? 0.95 : supply}
.param hold={profile > 6.5 ? 15u : (profile > 3.5 ? rise + 1u : (profile > 1.5 ? 15u : (profile > 0.5 ? 22u : 3u)))}
.param turn={profile > 6.5 ? 20u : (profile > 3.5 ? rise + 2u : (profile > 2.5 ? 15.01u : (profile > 1.5 ? 215u : (profile > 0.5 ? 24u : 4u))))}
.param level2={profile > 6.5 ? 0.5 : (profile > 2.5 && profile < 3.5 ? 0 : (profile > 1.5 && profile < 2.5 ? 0.85 : supply))}
.param back={profile > 6.5 ? 40u : (profile > 2.5 && profile < 3.5 ? 30u : turn + 1u)}
.param level3={profile > 6.5 || (profile > 2.5 && profile < 3.5) ? supply : level2}
.param regain={profile > 6.5 ? 1m : 2u}
vramp source 0 pwl(0 0 {rise} {level1} {hold} {level1} {turn} {level2} {back} {level2} {back + regain} {level3})

* A pulse train of no amplitude puts a time point every 20 ns from 15 to 21 us in profile 7 alone,
* through the fall that trips the slope detector; in the other profiles it starts after the run.
.param dense_start={profile > 6.5 ? 15u : 1}
vdense dense 0 pulse(0 0 {dense_start} 1n 1n 9n 20n 300)
rdense dense 0 1k

* The rectifier cannot sink current, so the carrier-loss profile feeds vrect through a one-way 2 kOhm
* source whose current stops when the carrier does.
.param oneway={profile > 2.5 && profile < 3.5 ? 1 : 0}
rsource source vrect {oneway > 0.5 ? 1e12 : 2k}
bfeed source vrect i={oneway}*max(v(source) - v(vrect), 0)/2k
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
tran $&p_tstep $&p_tstop 0 $&p_tstep
linearize v(vrect) v(vout) v(rst_n) v(xreg.vref)

let points = length(time)
let index = vector(points)
let last = points - 1
let step = time[1] - time[0]
let tail = floor(0.5u/step)
if tail < 2
  let tail = 2
end

* REFERENCE
let vref_final = mean(v(xreg.vref)[last-tail,last])
let vref_out = abs(v(xreg.vref) - vref_final) gt 0.01*vref_final
let vref_settle_us = (vecmax(vref_out*index) + 1)*step*1e6

* OUTPUT
* The regulated value is taken at the end for the up ramps, before the fade for profile 2 and before
* the carrier loss for profile 3, whose settling is judged only up to then.
let reference_index = last
let settle_limit = points
if p_profile > 1.5 & p_profile < 2.5
  let reference_index = floor(14u/step)
  let settle_limit = reference_index
end
if p_profile > 2.5 & p_profile < 3.5
  let reference_index = floor(14.5u/step)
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

* CARRIER LOSS
* The output drop is read where rst_n first falls after the cut. Reset must have been released before it.
if p_profile > 2.5 & p_profile < 3.5
  if released[reference_index] < 0.5
    echo "error: rst_n not released before the carrier loss"
    quit 1
  end
  let cut_index = floor(15u/step)
  let asserted = (1 - released)*(index ge cut_index)
  if vecmax(asserted) < 0.5
    echo "error: rst_n never asserted after the carrier loss"
    quit 1
  end
  let first_assert = points - vecmax(asserted*(points - index))
  let loss_error_pct = error_pct[first_assert]
  let loss_us = (first_assert - cut_index)*step*1e6
  echo "loss_error_pct = $&loss_error_pct"
  echo "loss_us = $&loss_us"
end

echo "vref_settle_us = $&vref_settle_us"
echo "vout_settle_us = $&vout_settle_us"
echo "release_error_pct = $&release_error_pct"
echo "release_us = $&release_us"
echo "overshoot_pct = $&overshoot_pct"
echo "vout_final_v = $&regulated"
echo "vref_final_v = $&vref_final"
.endc
.end
