* Rectifier from the antenna at a forced load, shared by the rectifier benches

* FIRST DRIVE AND START, FITTED AT TT
.param emf_pp={vin_pp/(7.3-0.7*vin_pp)} vstart={0.34*vin_pp-0.2}

* DRIVE AND PIN PROBES
xantenna antp antn antenna emf_pp={emf_pp}
vprobep antp rfp 0
vproben antn rfn 0

* RECTIFIER AND LOAD
* The includer places the storage capacitor.
xrect rfp rfn vrect 0 bh_rect
iload vrect 0 {iload}

* Read back by the control block, which cannot see parameters.
vtarget target 0 {vin_pp}
vloadset loadset 0 {iload}
.csparam p_probes={probes}

.ic v(vrect)={vstart}

.control
set num_threads=1

* WINDOWS, IN CARRIER CYCLES
let period = 1/915e6
let t20 = 20*period
let t30 = 30*period
let t150 = 150*period
let t200 = 200*period
let t201 = 201*period
let t250 = 250*period
let t299 = 299*period
let t300 = 300*period

* Storage time constant, the change of pin amplitude with vrect and the change
* of vrect with pin amplitude, all taken from tt until the runs measure them.
let tau = 0.22e-6
let pp_per_volt = 1.5
let volt_per_pp = 0.45
let tau_measured = 0
let vfinal_last = 0
let pp_final_last = 0
let emf_last = 0

* ISOLBOX JUNCTION
* fcs of the p-well junction is set after every reset so that its sidewall charge does not step, as in
* benches/rf_point.inc. The netlist must hold the wells D1 to D4 under their schematic names.
let celsius = $temp
let fcs_well = 0.52025 + 1.0575e-4*(celsius - 27) + 3.17e-7*(celsius - 27)*(celsius - 27)

let runs = 0
let settled = 0
let failed = 0
let emf = 0
let vstart_now = 0

while runs < 4 & settled = 0 & failed = 0
  if runs > 0
    alterparam emf_pp = $&emf
    alterparam vstart = $&vstart_now
    reset
  end
  altermod xrect.xd1.xdpwdnw:dincaparea_mod fcs = $&fcs_well
  altermod xrect.xd2.xdpwdnw:dincaparea_mod fcs = $&fcs_well
  altermod xrect.xd3.xdpwdnw:dincaparea_mod fcs = $&fcs_well
  altermod xrect.xd4.xdpwdnw:dincaparea_mod fcs = $&fcs_well

  * A reset drops the save list.
  save v(rfp) v(rfn) v(vrect) i(vprobep) i(vproben) v(target) v(loadset)
  if p_probes > 0.5
    save @n.xrect.xm1.nsg13_hv_nmos[ids] @n.xrect.xm2.nsg13_hv_nmos[ids] @n.xrect.xm6.nsg13_hv_nmos[ids]
  end

  tran 20p $&t300 0 20p

  * SENTINELS FOR FAILED MEASURES
  let vrect_end = -1
  let target_pp = -1
  let vstart_run = -1
  let block_early = -1
  let block_a = -1
  let block_b = -1
  let block_c = -1
  let max_b = -1e3
  let min_b = 1e3
  let max_c = -1e3
  let min_c = 1e3

  meas tran vrect_end find v(vrect) at=$&t300
  if vrect_end < 0
    echo "Error: run $&runs stopped before 300 cycles"
    let failed = 1
    break
  end
  meas tran target_pp find v(target) at=0
  meas tran vstart_run find v(vrect) at=0
  meas tran block_early avg v(vrect) from=$&t20 to=$&t30
  meas tran block_a avg v(vrect) from=$&t150 to=$&t200
  meas tran block_b avg v(vrect) from=$&t200 to=$&t250
  meas tran block_c avg v(vrect) from=$&t250 to=$&t300
  let vd = v(rfp) - v(rfn)
  meas tran max_b max vd from=$&t200 to=$&t250
  meas tran min_b min vd from=$&t200 to=$&t250
  meas tran max_c max vd from=$&t250 to=$&t300
  meas tran min_c min vd from=$&t250 to=$&t300
  if target_pp < 0 | vstart_run < 0 | block_early < 0 | block_a < 0 | block_b < 0 | block_c < 0
    echo "Error: a steady-state measure failed in run $&runs"
    let failed = 1
    break
  end
  if max_b < -1e2 | min_b > 1e2 | max_c < -1e2 | min_c > 1e2
    echo "Error: a pin amplitude measure failed in run $&runs"
    let failed = 1
    break
  end

  * The first run takes its drive from the netlist parameters.
  if runs = 0
    let emf = target_pp/(7.3 - 0.7*target_pp)
  end
  let vstart_now = vstart_run

  * FIGURES OF THE LAST 100 CYCLES
  let vrect_v = (block_b + block_c)/2
  let vin_pp_seen = max(max_b, max_c) - min(min_b, min_c)
  let amplitude_error = abs(vin_pp_seen/target_pp - 1)

  * Secant of the two block slopes to zero slope. It also gives the time constant
  * while vrect still moves well above the ripple.
  let step_ab = block_b - block_a
  let step_bc = block_c - block_b
  let slope = step_bc/(50*period)
  let vfinal = block_c + slope*tau
  if step_ab*step_bc > 0 & abs(step_bc) < abs(step_ab) & abs(step_ab) > 0.3e-3
    let ratio = step_bc/step_ab
    let tau = 50*period/ln(1/ratio)
    let tau_measured = 1
    let vfinal = block_c + step_bc*ratio/(1 - ratio)
  end
  let residual_mv = 1e3*abs(slope)*tau

  * Pin amplitude once vrect has settled
  let pp_b = max_b - min_b
  let pp_c = max_c - min_c
  if abs(step_bc) > 1e-3
    let pp_slope = (pp_c - pp_b)/step_bc
    if pp_slope > 0 & pp_slope < 5
      let pp_per_volt = pp_slope
    end
  end
  let pp_final = pp_c + pp_per_volt*(vfinal - block_c)

  * The pins grow less than in proportion to the drive, so the drive is found by
  * secant once two runs exist.
  let emf_next = emf*target_pp/pp_final
  if runs > 0 & abs(pp_final - pp_final_last) > 5e-3
    let vp_slope = (vfinal - vfinal_last)/(pp_final - pp_final_last)
    if vp_slope > 0.1 & vp_slope < 1
      let volt_per_pp = vp_slope
    end
    if abs(emf - emf_last) > 1e-6
      let pp_per_emf = (pp_final - pp_final_last)/(emf - emf_last)
      if pp_per_emf > 0.5 & pp_per_emf < 10
        let emf_next = emf + (target_pp - pp_final)/pp_per_emf
      end
    end
  end
  let vfinal_last = vfinal
  let pp_final_last = pp_final
  let emf_last = emf
  echo "run $&runs: vstart $&vstart_now V, emf $&emf Vpp, pins $&vin_pp_seen Vpp, vrect $&vrect_v V, residual $&residual_mv mV"

  if amplitude_error < 0.01 & residual_mv < 2
    let settled = 1
  else
    * The start moves by what vrect still had to travel once the pins had built
    * up, so the sag while they build up is kept in the next start.
    let emf = emf_next
    let vstart_now = vstart_now + vfinal - block_early + volt_per_pp*(target_pp - pp_final)
  end
  let runs = runs + 1
end

if settled = 0 & failed = 0
  echo "Error: steady state or pin amplitude not reached after three corrections"
  let failed = 1
end

if failed = 0
  * SENTINELS FOR FAILED MEASURES
  let cycle_first = -1
  let cycle_last = -1
  let iload_set = -1
  let pin_w = -1
  let m1_reverse = -1
  let stack_m2 = -1
  let stack_m6 = -1

  meas tran iload_set find v(loadset) at=0
  meas tran cycle_first avg v(vrect) from=$&t200 to=$&t201
  meas tran cycle_last avg v(vrect) from=$&t299 to=$&t300
  let pin = v(rfp)*i(vprobep) + v(rfn)*i(vproben)
  meas tran pin_w avg pin from=$&t200 to=$&t300

  if cycle_first < 0 | cycle_last < 0 | iload_set < 0 | pin_w < 0
    echo "Error: a figure measure failed"
    let failed = 1
  end

  * M1 channel current from drain to source while its own port is above gnd
  if p_probes > 0.5
    let id_m1 = @n.xrect.xm1.nsg13_hv_nmos[ids]
    let reverse = id_m1*(v(rfp) gt 0)*(id_m1 gt 0)
    meas tran m1_reverse integ reverse from=$&t200 to=$&t300
    let id_m2 = @n.xrect.xm2.nsg13_hv_nmos[ids]
    let id_m6 = @n.xrect.xm6.nsg13_hv_nmos[ids]
    meas tran stack_m2 avg id_m2 from=$&t200 to=$&t300
    meas tran stack_m6 avg id_m6 from=$&t200 to=$&t300
    if m1_reverse < 0 | stack_m2 < 0 | stack_m6 < 0
      echo "Error: a device current measure failed"
      let failed = 1
    end
  end
end

if failed = 0
  let vrect_drift_mv = 1e3*abs(cycle_last - cycle_first)
  let pin_uw = 1e6*pin_w
  let rect_eff_pct = 100*iload_set*vrect_v/pin_w
  let tau_us = 1e6*tau
  echo "vrect_v = $&vrect_v"
  echo "vrect_drift_mv = $&vrect_drift_mv"
  echo "vin_pp_seen = $&vin_pp_seen"
  echo "pin_uw = $&pin_uw"
  echo "rect_eff_pct = $&rect_eff_pct"
  if p_probes > 0.5
    let m1_reverse_fc = 1e15*m1_reverse/100
    let mirror_stack_ua = 1e6*(stack_m2 + stack_m6)
    echo "m1_reverse_fc = $&m1_reverse_fc"
    echo "mirror_stack_ua = $&mirror_stack_ua"
  end
  echo "residual_mv = $&residual_mv"
  echo "tau_us = $&tau_us"
  echo "tau_measured = $&tau_measured"
  echo "runs = $&runs"
  rusage time
else
  * Any ngspice error voids the run.
  quit 1
end
.endc

