* Reference bench: bh_vref alone, value, drift against code, current and start-up

.param code=8
.param bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* SUPPLY, RAMPED THROUGH A SOURCE RESISTANCE
.param drop=0
.param low={max(vdd - 0.5, 1.1)}
Vsupply supply 0 dc {vdd} pwl(0 0 2u {vdd} 10u {vdd} 10.5u {drop > 0.5 ? low : vdd} 16u {drop > 0.5 ? low : vdd})
Rsource supply vrect 10k

* TRIM STRAPS
Etrim3 high3 0 vrect 0 {bit3}
Etrim2 high2 0 vrect 0 {bit2}
Etrim1 high1 0 vrect 0 {bit1}
Etrim0 high0 0 vrect 0 {bit0}
Rtrim3 high3 trim3 10k
Rtrim2 high2 trim2 10k
Rtrim1 high1 trim1 10k
Rtrim0 high0 trim0 10k

xref vrect 0 trim3 trim2 trim1 trim0 vref nbias bh_vref
Cinput vref 0 50f

* ONE UNIT COPY OF NBIAS
Vunit unit 0 0.7
xunit unit nbias 0 0 sg13_hv_nmos w=1u l=4u ng=1

* The core's zero-current state is also a DC solution, so the temperature sweeps start from the running one.
.nodeset v(xref.pgate)={vdd-0.8} v(xref.ngate)=0.5

.control
set num_threads=1
save v(vref) v(vrect) i(vsupply) i(vunit)
tran 5n 10u 0 10n

* START-UP AND IDLE FIGURES AT THE CORNER
let final = v(vref)[length(v(vref))-1]
let outside = abs(v(vref) - final) gt 0.01*final
let late = time * outside
let vref_v = final
let vref_settle_us = vecmax(late)*1e6
let vref_peak_pct = 100*(vecmax(v(vref))/final - 1)
print vref_v vref_settle_us vref_peak_pct
linearize i(vsupply) i(vunit)
let iref_ua = -1e6*mean(i(vsupply)[1600,2000])
let nbias_ua = -1e6*mean(i(vunit)[1600,2000])
print iref_ua nbias_ua

* HEADROOM AGAINST A DC VRECT
dc vsupply 2.05 0.95 -0.005
let inside = (v(vrect) ge 1.0) * (v(vrect) le 2.0)
let upper = (v(vrect) ge 1.3) * (v(vrect) le 2.0)
if vecmin(v(vref) + 10*(1 - inside)) < 0.5
  echo "error: reference not running over the DC sweep"
  quit 1
end
let low_index = vecmax((v(vrect) ge 1.0)*vector(length(v(vref))))
let vref_at_1v0 = v(vref)[low_index]
let spread_all = vecmax(v(vref)*inside) - vecmin(v(vref) + 10*(1 - inside))
let spread_upper = vecmax(v(vref)*upper) - vecmin(v(vref) + 10*(1 - upper))
let vref_line_pct = 100*spread_all/vecmax(v(vref)*inside)
let vref_line13_pct = 100*spread_upper/vecmax(v(vref)*upper)
echo "vref_at_1v0 = $&vref_at_1v0"
echo "vref_line_pct = $&vref_line_pct"
echo "vref_line13_pct = $&vref_line13_pct"

* LINE STEP, VRECT DOWN BY 0.5 V IN 0.5 US, NO LOWER THAN 1.1 V
alterparam drop=1
reset
tran 5n 16u 0 10n
linearize v(vref)
let step_index = floor(10u/(time[1] - time[0]))
let before = v(vref)[step_index]
let after = v(vref)[step_index, length(v(vref)) - 1]
let vref_step_dip_pct = 100*(1 - vecmin(after)/before)
echo "vref_step_dip_pct = $&vref_step_dip_pct"
alterparam drop=0

* DRIFT AT CODES 4, 8 AND 12
foreach setting 4 8 12
  alterparam code=$setting
  reset
  dc temp -20 85 1
  let room = v(vref)[47]
  let cold_shift = abs(v(vref)[0] - room)
  let hot_shift = abs(v(vref)[105] - room)
  let worst = cold_shift
  if hot_shift > cold_shift
    let worst = hot_shift
  end
  let drift_pct = 100*worst/room
  let box_ppm_k = 1e6*(vecmax(v(vref)) - vecmin(v(vref)))/room/105
  echo "vref{$setting}_room_v = $&room"
  echo "drift{$setting}_pct = $&drift_pct"
  echo "drift{$setting}_ppm_k = $&box_ppm_k"
  set room{$setting} = $&room
end
let trim_step_pct = 100*($room12 - $room4)/8/$room8
print trim_step_pct
.endc
.end
