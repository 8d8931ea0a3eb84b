* RF steady-state point of the whole front end, shared by the function and regulation benches

.param fcar=915e6
* Storage time constant until a run measures its own: the largest that converged points have shown
* at any corner was 1.03 us.
.param tau_store=1.1u

* Starting drive and vrect at 27 C, fitted to the settled runs of the regulation points at tt. The
* control block adds the corner's temperature. The runs refine both. The includer sets start_offset,
* which moves the first start by a few millivolts when a run is repeated.
.include benches/drive.inc
.param vstart={1.2562 + 0.399032*(vin_pp - 4.2) + 0.0721083*(vin_pp - 4.2)*(vin_pp - 4.2) + start_offset}
.csparam p_fcar={fcar}
.csparam p_vin_pp={vin_pp}
.csparam p_range12={range12}
.csparam p_tau={tau_store}
.csparam p_vstart={vstart}

* SOURCE AND PIN AMMETERS
xant antp antn antenna emf_pp={emf}
vpinp antp rfp 0
vpinn antn rfn 0

* DEVICE UNDER TEST
xdut rfp rfn vrect vout 0 range trim3 trim2 trim1 trim0 rst_n binharv

* STRAPS
.include benches/straps.inc

* LOAD
* The load current follows the output down below 0.5 V, as a tag's logic does, so a collapsed output is
* not pulled below ground.
vload vout vout_load 0
bload vout_load 0 i={iload}*min(max(v(vout_load),0)/0.5,1)
cload vout 0 10p

* START OF VRECT
* vrect is held at its start through the operating point and let go within the first 1 ns. An .ic
* would do the same for Newton, but ngspice's transient fallback ignores it and lets vrect sag.
bhold vrect 0 i={(v(vrect) - vstart)*exp(-time/20p)}

* Newton from zero often fails on the reset block's Schmitt inverter, so it starts at the regulated point.
.nodeset v(vout)={range12 > 0.5 ? 1.2 : 1.0} v(rst_n)={range12 > 0.5 ? 1.2 : 1.0} v(xdut.xreg.gate)={vstart - 0.62}
+ v(xdut.xreg.fb)=0.9 v(xdut.xreg.vref)=0.9

* Newton is given 1000 iterations in place of 100, so that it reaches the point directly and seldom
* falls back on the transient. It is an option of the netlist because every reset drops one set here.
.option itl1=1000

.control
set num_threads=1

* When Newton fails, the fallback powers the circuit up from the held vrect. Its default 10 us ends
* before the reset delay has run, so it is given 100 us.
optran 1 1 1 10n 100u 0

let period = 1/p_fcar
let tstop = 300*period
let tstep = period/64
let tmax = period/40
let target = p_vin_pp
let t20 = 20*period
let t30 = 30*period
let t150 = 150*period
let t200 = 200*period
let t201 = 201*period
let t250 = 250*period
let t299 = 299*period
let t300 = tstop

* ISOLBOX JUNCTION
* ngspice-45 builds the sidewall charge of the isolbox p-well junction above fcs times its own potential
* with the area's coefficients, so the charge steps there and Newton can find no root on the step. fcs is
* set after every reset to the value at which no step is left, from DC sweeps of the junction charge at
* -20, 27 and 85 C.
let celsius = $temp
let fcs_well = 0.52025 + 1.0575e-4*(celsius - 27) + 3.17e-7*(celsius - 27)*(celsius - 27)

* STATE OF THE CORRECTION
* Every vector of the loop is made here, in the constant plot, so that each run's plot updates it.
* The start moves with the corner as the settled runs of the regulation points at slow_cold and
* fast_hot did, quadratic in temperature about 27 C and in vin_pp about 4.2 Vpp, so that each nominal
* corner starts where its last run started.
let swing = p_vin_pp - 4.2
let warm = celsius - 27
let emf = p_emf + warm*p_emf_per_k + warm*warm*p_emf_per_k2
let vstart = p_vstart + warm*(7.40163e-4 - 1.46947e-5*swing + 1.96205e-4*swing*swing) + warm*warm*(-2.19663e-6 + 1.76446e-6*swing + 8.52461e-8*swing*swing)
let tau = p_tau
let pp_per_volt = 1.5
let volt_per_pp = 0.4
let runs = 0
let retries = 0
let held = 0
let settled = 0
let seen_pp = 0
let residual_mv = 0
let vfinal = 0
let vfinal_last = 0
let pp_final = 0
let pp_final_last = 0
let emf_last = 0
let early = 0
let block_a = 0
let block_b = 0
let block_c = 0
let max_b = 0
let min_b = 0
let max_c = 0
let min_c = 0
let slope = 0
let ratio = 0
let emf_next = 0
let pp_slope = 0
let vp_slope = 0
let pp_per_emf = 0
let vout_mean = 0
let rst_n_mean = 0
let first_cycle = 0
let last_cycle = 0
let anchor = 0

* DRIVE AND START CORRECTION
* The storage time constant is far longer than the run. Three blocks of 50 cycles give the slope left at
* the end and, while vrect still moves, the time constant itself. The start is moved by what vrect still
* had to travel after the pins built up, and the drive by secant, since the pins grow less than in
* proportion to it. Where vrect overshoots while the pins build up and then turns back, the early
* level says nothing of the final one, so the start is moved by what was left at the end instead.
while runs < 4
  alterparam emf = $&emf
  alterparam vstart = $&vstart
  reset
  altermod xdut.xrect.xd1.xdpwdnw:dincaparea_mod fcs = $&fcs_well
  altermod xdut.xrect.xd2.xdpwdnw:dincaparea_mod fcs = $&fcs_well
  altermod xdut.xrect.xd3.xdpwdnw:dincaparea_mod fcs = $&fcs_well
  altermod xdut.xrect.xd4.xdpwdnw:dincaparea_mod fcs = $&fcs_well
  save v(vrect) v(vout) v(rfp) v(rfn) v(rst_n) i(vpinp) i(vpinn) i(vload)
  tran $&tstep $&tstop 0 $&tmax

  * When Newton fails on the reset latch, ngspice falls back on a power-up transient that drops the
  * start of vrect. Such a run is repeated from a start 1 mV away, and is not counted as a correction.
  let held = v(vrect)[0]
  if abs(held - vstart) > 20m
    let retries = retries + 1
    echo "operating point lost the start of vrect ($&held V against $&vstart V), retry $&retries"
    if retries > 2
      echo "error: no operating point at the start of vrect after $&retries tries"
      quit 1
    end
    let vstart = vstart + 1m
    continue
  end
  let runs = runs + 1

  * A failed measure keeps its old value, so each one starts from a value it cannot return.
  let early = -1
  let block_a = -1
  let block_b = -1
  let block_c = -1
  let first_cycle = -1
  let last_cycle = -1
  let vout_mean = -1e3
  let rst_n_mean = -1e3
  let max_b = -1e3
  let min_b = 1e3
  let max_c = -1e3
  let min_c = 1e3
  meas tran early avg v(vrect) from=$&t20 to=$&t30
  meas tran block_a avg v(vrect) from=$&t150 to=$&t200
  meas tran block_b avg v(vrect) from=$&t200 to=$&t250
  meas tran block_c avg v(vrect) from=$&t250 to=$&t300
  let vdiff = v(rfp) - v(rfn)
  meas tran max_b max vdiff from=$&t200 to=$&t250
  meas tran min_b min vdiff from=$&t200 to=$&t250
  meas tran max_c max vdiff from=$&t250 to=$&t300
  meas tran min_c min vdiff from=$&t250 to=$&t300
  meas tran first_cycle avg v(vrect) from=$&t200 to=$&t201
  meas tran last_cycle avg v(vrect) from=$&t299 to=$&t300
  meas tran vout_mean avg v(vout) from=$&t200 to=$&t300
  meas tran rst_n_mean avg v(rst_n) from=$&t200 to=$&t300

  if early < 0 | block_a < 0 | block_b < 0 | block_c < 0 | first_cycle < 0 | last_cycle < 0 | vout_mean < -1e2 | rst_n_mean < -1e2
    echo "error: a steady-state measure failed in run $&runs"
    quit 1
  end
  if max_b < -1e2 | max_c < -1e2 | min_b > 1e2 | min_c > 1e2
    echo "error: a pin amplitude measure failed in run $&runs"
    quit 1
  end
  let seen_pp = max(max_b, max_c) - min(min_b, min_c)
  let slope = (block_c - block_a)/(100*period)
  let vfinal = block_c + slope*tau
  let ratio = (block_c - block_b)/(block_b - block_a + 1e-12)
  if ratio > 0 & ratio < 0.95 & abs(block_b - block_a) > 0.3m
    let tau = 50*period/ln(1/ratio)
    let vfinal = block_c + (block_c - block_b)*ratio/(1 - ratio)
  end
  let residual_mv = 1e3*abs(slope)*tau

  let pp_c = max_c - min_c
  let pp_b = max_b - min_b
  if abs(block_c - block_b) > 1m
    let pp_slope = (pp_c - pp_b)/(block_c - block_b)
    if pp_slope > 0 & pp_slope < 5
      let pp_per_volt = pp_slope
    end
  end
  let pp_final = pp_c + pp_per_volt*(vfinal - block_c)
  let tau_us = tau*1e6
  echo "run $&runs: emf $&emf V, pins $&seen_pp Vpp, vrect start $&vstart V, end $&block_c V, tau $&tau_us us, residual $&residual_mv mV"

  if abs(seen_pp/target - 1) < 0.01 & residual_mv < 2
    let settled = 1
    break
  end

  let emf_next = emf*target/pp_final
  if runs > 1 & abs(pp_final - pp_final_last) > 5m
    let vp_slope = (vfinal - vfinal_last)/(pp_final - pp_final_last)
    if vp_slope > 0.1 & vp_slope < 1
      let volt_per_pp = vp_slope
    end
    if abs(emf - emf_last) > 1u
      let pp_per_emf = (pp_final - pp_final_last)/(emf - emf_last)
      if pp_per_emf > 0.5 & pp_per_emf < 20
        let emf_next = emf + (target - pp_final)/pp_per_emf
      end
    end
  end
  let vfinal_last = vfinal
  let pp_final_last = pp_final
  let emf_last = emf
  let anchor = early
  if (early - block_a)*(block_c - block_a) > 0
    let anchor = block_c
  end
  let vstart = vstart + vfinal - anchor + volt_per_pp*(target - pp_final)
  let emf = emf_next
end

if settled < 1
  echo "error: no steady state after $&runs runs, residual $&residual_mv mV, pins $&seen_pp Vpp"
  quit 1
end

* A point still in reset is not the regulated output.
if rst_n_mean < 0.5*vout_mean
  echo "error: reset is asserted at the RF point, rst_n $&rst_n_mean V"
  quit 1
end

* FIGURES
let drift_mv = abs(last_cycle - first_cycle)*1e3
let vout_nominal = 1.0 + 0.2*(p_range12 gt 0.5)
let vout_v = vout_mean
let error_pct = abs(vout_v/vout_nominal - 1)*100
let vrect_v = (block_b + block_c)/2
echo "vout_v = $&vout_v"
echo "vrect_v = $&vrect_v"
echo "vrect_drift_mv = $&drift_mv"
echo "vout_error_pct = $&error_pct"
echo "vin_pp_seen = $&seen_pp"
echo "residual_mv = $&residual_mv"
echo "rf_runs = $&runs"
echo "tau_us = $&tau_us"
echo "rst_n_v = $&rst_n_mean"

* WAVEFORMS FOR RIPPLE AND EFFICIENCY
set wr_singlescale
set wr_vecnames
wrdata rf_point.wave v(vout) v(rfp) v(rfn) i(vpinp) i(vpinn) i(vload)
echo "carrier_hz $&p_fcar" > carrier.txt
.endc
