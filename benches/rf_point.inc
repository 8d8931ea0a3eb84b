* RF steady-state point of the whole front end, shared by the function and regulation benches

.param fcar=915e6
.param tau_store=1.7u
.param emf={emf_per_vpp*vin_pp}
.param vstart={vrect_per_vpp*vin_pp}
.csparam p_fcar={fcar}
.csparam p_vin_pp={vin_pp}
.csparam p_range12={range12}
.csparam p_tau={tau_store}
.csparam p_emf={emf}
.csparam p_vstart={vstart}

* SOURCE AND PIN AMMETERS
xant antp antn antenna emf_pp={emf}
vpinp antp rfp 0
vpinn antn rfn 0

* DEVICE UNDER TEST
xdut rfp rfn vrect vout 0 range trim3 trim2 trim1 trim0 rst_n binharv

* STRAPS
* A strap that is not used is left as 1 TOhm rather than removed, so one deck serves every code.
.param bit3={floor(code/8)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
rrange_hi range vrect {range12 > 0.5 ? 10k : 1e12}
rrange_lo range 0 {range12 > 0.5 ? 1e12 : 10k}
rtrim3_hi trim3 vrect {bit3 > 0.5 ? 10k : 1e12}
rtrim3_lo trim3 0 {bit3 > 0.5 ? 1e12 : 10k}
rtrim2_hi trim2 vrect {bit2 > 0.5 ? 10k : 1e12}
rtrim2_lo trim2 0 {bit2 > 0.5 ? 1e12 : 10k}
rtrim1_hi trim1 vrect {bit1 > 0.5 ? 10k : 1e12}
rtrim1_lo trim1 0 {bit1 > 0.5 ? 1e12 : 10k}
rtrim0_hi trim0 vrect {bit0 > 0.5 ? 10k : 1e12}
rtrim0_lo trim0 0 {bit0 > 0.5 ? 1e12 : 10k}

* LOAD
vload vout vout_load 0
iload vout_load 0 {iload}
cload vout 0 10p

.ic v(vrect)={vstart}

.control
set num_threads=1
save v(vrect) v(vout) v(rfp) v(rfn) i(vpinp) i(vpinn) i(vload)

let period = 1/p_fcar
let tstop = 300*period
let tstart = 199*period
let tstep = period/64
let tmax = period/50
let target = p_vin_pp
let emf = p_emf
let vstart = p_vstart
* Every vector of the loops is made here, in the constant plot, so that each run's plot updates it.
let runs = 0
let converged = 0
let calibration = 0
let seen_pp = 0
let amp_error = 0
let first_cycle = 0
let last_cycle = 0
let vout_mean = 0
let slope = 0
let start_prev = 0
let slope_prev = 0
let gain = 0
let iteration = 0
let tau = p_tau
let tau_us = 0
let residual = 1
let next = 0
let step = 0
let tmid = 250*period
let tshort = 40*period
let tshort_start = 20*period

* AMPLITUDE
* A short run sets the source so that the pins see vin_pp; the pins hardly depend on vrect.
while calibration < 3
  alterparam emf = $&emf
  alterparam vstart = $&vstart
  reset
  tran $&tstep $&tshort $&tshort_start $&tmax
  let vdiff = v(rfp) - v(rfn)
  let seen_pp = vecmax(vdiff) - vecmin(vdiff)
  let amp_error = seen_pp/target - 1
  let calibration = calibration + 1
  echo "calibration $&calibration: emf $&emf V, pins $&seen_pp Vpp"
  if abs(amp_error) < 0.003
    break
  end
  let emf = emf/(1 + amp_error)
end

* START OF VRECT
* The storage time constant is far longer than the run. The slope over the last 100 cycles is linear in
* the start value, so a secant on it finds the steady start; the first step is clamped because the time
* constant is only known once two runs exist.
while runs < 4
  alterparam emf = $&emf
  alterparam vstart = $&vstart
  reset
  tran $&tstep $&tstop $&tstart $&tmax
  let runs = runs + 1
  let vdiff = v(rfp) - v(rfn)
  let seen_pp = vecmax(vdiff) - vecmin(vdiff)
  linearize v(vrect) v(vout)
  let last = length(v(vrect)) - 1
  let first_cycle = mean(v(vrect)[last-6400,last-6337])
  let last_cycle = mean(v(vrect)[last-63,last])
  let vout_mean = mean(v(vout)[last-6400,last])
  setplot previous
  let slope = (last_cycle - first_cycle)/(99*period)
  if runs > 1
    let gain = (slope_prev - slope)/(vstart - start_prev)
    if gain > 0
      let tau = p_tau
      let iteration = 0
      while iteration < 30
        let tau = exp(-tmid/tau)/gain
        let iteration = iteration + 1
      end
    end
  end
  let residual = abs(slope)*tau
  let amp_error = seen_pp/target - 1
  let tau_us = tau*1e6
  echo "run $&runs: pins $&seen_pp Vpp, vrect start $&vstart V, end $&last_cycle V, tau $&tau_us us, residual $&residual V"
  if abs(amp_error) < 0.01 and residual < 2m
    let converged = 1
    break
  end
  if runs > 1 and abs(slope - slope_prev) > 1
    let step = -slope*(vstart - start_prev)/(slope - slope_prev)
  else
    let step = last_cycle - vstart + slope*p_tau
  end
  if step > 0.25
    let step = 0.25
  end
  if step < -0.25
    let step = -0.25
  end
  let next = vstart + step
  let start_prev = vstart
  let slope_prev = slope
  let vstart = next
  if abs(amp_error) > 0.005
    let emf = emf/(1 + amp_error)
  end
end

if converged < 1
  echo "error: no steady state after $&runs runs, residual $&residual V, pins $&seen_pp Vpp"
  quit 1
end

* FIGURES
let vout_v = vout_mean
let drift_mv = abs(last_cycle - first_cycle)*100/99*1000
let vout_nominal = 1.0 + 0.2*(p_range12 gt 0.5)
let error_pct = abs(vout_v/vout_nominal - 1)*100
let residual_mv = residual*1000
echo "vout_v = $&vout_v"
echo "vrect_v = $&last_cycle"
echo "vrect_drift_mv = $&drift_mv"
echo "vout_error_pct = $&error_pct"
echo "vin_pp_seen = $&seen_pp"
echo "residual_mv = $&residual_mv"
echo "rf_runs = $&runs"
echo "tau_us = $&tau_us"

* WAVEFORMS FOR RIPPLE AND EFFICIENCY
set wr_singlescale
set wr_vecnames
wrdata rf_point.wave v(vout) v(rfp) v(rfn) i(vpinp) i(vpinn) i(vload)
echo "carrier_hz $&p_fcar" > carrier.txt
.endc
