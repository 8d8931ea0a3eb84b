Binharv regulator response to load steps up to full load
.param range12=1 code=8 profile=0
.param ilight={profile > 0.5 ? 0 : 20e-6} iheavy=40e-6 rsrc={profile > 0.5 ? 7k : 34k}
.param tedge=30n
.param tup={profile > 0.5 ? 5u : 10u} tdown={profile > 0.5 ? 30u : 40u} tstop={profile > 0.5 ? 55u : 70u}
.csparam p_tup={tup}
.csparam p_tdown={tdown}
.csparam p_tstop={tstop}

.include spice/bh_reg.spice

* RECTIFIER AND STORAGE
* The source sits where the rectifier puts vrect at vdd under the heavy load. Profile 0 steps between
* half and full load behind 34 kOhm, the rectifier's slope near full load, so vrect moves by about
* 0.7 V with the storage time constant. Profile 1 steps between no load and full load, as the tag's
* logic does when it leaves reset, behind 7 kOhm, the rectifier's output resistance near 40 uA at tt,
* which keeps vrect at no load within 0.3 V of vdd.
vsup src 0 {vdd + rsrc*(iheavy + 8e-6)}
rsrc src vrect {rsrc}
xcstore vrect 0 bh_cstore

* DEVICE UNDER TEST
xreg vrect vout 0 range trim3 trim2 trim1 trim0 rst_n bh_reg

* STRAPS
.include benches/straps.inc

* START
* Newton from zero fails on the reset block's Schmitt inverter, and ngspice then falls back on a 100 us
* power-up transient. A start at the regulated point with 1000 iterations lets Newton converge. The gate
* is left free, since its drop from vrect moves by several tenths of a volt over the corners and loads.
.nodeset v(vrect)={vdd + rsrc*(iheavy - ilight)} v(vout)={range12 > 0.5 ? 1.2 : 1.0}
+ v(xreg.fb)=0.9 v(xreg.vref)=0.9 v(rst_n)={range12 > 0.5 ? 1.2 : 1.0}

* LOAD
iload vout 0 pwl(0 {ilight} {tup} {ilight} {tup + tedge} {iheavy} {tdown} {iheavy} {tdown + tedge} {ilight})
cload vout 0 10p

.control
set num_threads=1

* OPERATING POINT
* Where Newton still fails, ngspice takes the end of a power-up transient from zero. It is set long
* enough to pass the start-up overshoot, as in the loop bench.
optran 1 1 1 10n 100u 0
option itl1=1000

save v(vout) v(vrect) v(xreg.fb) v(xreg.vref) v(rst_n)
tran 5n $&p_tstop 0 5n
linearize v(vout) v(vrect) v(xreg.fb) v(xreg.vref) v(rst_n)

let step = time[1] - time[0]
let last = length(time) - 1
let tail = floor(1u/step)
let band = 0.01

* STARTING POINT
* A start that is not in regulation would make the step response meaningless.
let start_index = floor(p_tup/step) - 1
let balance_mv = 1000*(v(xreg.fb)[start_index] - v(xreg.vref)[start_index])
echo "balance_mv = $&balance_mv"
if abs(balance_mv) > 10
  echo "error: fb is not at vref before the load step"
  quit 1
end

* BOTH STEPS
* Each step is judged from its edge to the next one, against the mean of its last microsecond. A
* crossing is counted each time vout leaves the 1% band on the other side of the final value from its
* previous excursion. Counting starts once vout has passed its final value, because the level before
* the step differs from it by the load regulation and the first dip or rise is the response itself.
let crossings_max = 0
let settle_max = 0
let edge = p_tup
let edges = 0
while edges < 2
  if edges > 0.5
    let edge = p_tdown
  end
  let first = floor(edge/step)
  let stop = last
  if edges < 0.5
    let stop = floor(p_tdown/step) - 1
  end
  let final = mean(v(vout)[stop-tail,stop])
  let error = v(vout)[first,stop]/final - 1
  let points = length(error)
  let side = 0
  let crossings = 0
  let settled_from = 0
  let passed = 0
  let k = 0
  while k < points
    if error[k]*error[0] < 0
      let passed = 1
    end
    if error[k] > band
      if side < -0.5
        let crossings = crossings + 1
      end
      let side = passed
      let settled_from = k + 1
    end
    if error[k] < -band
      if side > 0.5
        let crossings = crossings + 1
      end
      let side = -passed
      let settled_from = k + 1
    end
    let k = k + 1
  end
  if settled_from > points - 2*tail
    echo "error: vout does not settle within 1% before the end of the step"
    quit 1
  end
  let settle_us = settled_from*step*1e6
  let asserted = v(rst_n)[first,stop] lt 0.5*v(vout)[first,stop]
  let reset_us = mean(asserted)*length(asserted)*step*1e6
  if edges < 0.5
    let up_crossings = crossings
    let up_settle_us = settle_us
    let up_final_v = final
    let up_reset_us = reset_us
  else
    let down_crossings = crossings
    let down_settle_us = settle_us
    let down_final_v = final
    let down_reset_us = reset_us
  end
  let crossings_max = max(crossings_max, crossings)
  let settle_max = max(settle_max, settle_us)
  let edges = edges + 1
end

let step_crossings = crossings_max
let step_settle_us = settle_max
let reset_us = max(up_reset_us, down_reset_us)
echo "up_crossings = $&up_crossings"
echo "up_settle_us = $&up_settle_us"
echo "up_final_v = $&up_final_v"
echo "down_crossings = $&down_crossings"
echo "down_settle_us = $&down_settle_us"
echo "down_final_v = $&down_final_v"
echo "step_crossings = $&step_crossings"
echo "step_settle_us = $&step_settle_us"
echo "up_reset_us = $&up_reset_us"
echo "down_reset_us = $&down_reset_us"
echo "reset_us = $&reset_us"
.endc
.end
