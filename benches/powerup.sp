Binharv power-up from RF-on with the tag's logic drawing its current once reset is released
.param vin_pp=4.2 range12=1 code=8 iload=40e-6 gated=1 tstop=8u emf_set=0
.csparam p_tstop={tstop}
.csparam p_vin_pp={vin_pp}
.csparam p_emf_set={emf_set}

.include spice/bh_reg.spice
.include spice/binharv.spice
.include benches/antenna.inc
.include benches/drive.inc

* SOURCE
* The drive is the one that gives vin_pp at the pins with the full load in steady state, from the fit
* of benches/drive.inc, to which the control block adds the corner's temperature, or emf_set.
xant rfp rfn antenna emf_pp={emf}

* DEVICE UNDER TEST
xdut rfp rfn vrect vout 0 range trim3 trim2 trim1 trim0 rst_n binharv

* STRAPS
.include benches/straps.inc

* LOAD
* With gated = 1 the logic draws its current only once rst_n is released; with gated = 0 it draws it
* from the start. It draws less as vout falls below 0.5 V.
bload vout 0 i={iload}*min(max(v(vout),0)/0.5,1)*(gated > 0.5 ? min(max((v(rst_n)/max(v(vout),0.2) - 0.4)/0.2,0),1) : 1)
cload vout 0 10p
crst rst_n 0 20f

* A power-up through the carrier takes about 0.3 s of CPU a cycle at the sign-off's time-step control,
* so the truncation error is allowed to be larger here alone. At tt it moves the release by 5 ns.
.options trtol=50

.control
set num_threads=1

* DRIVE AT THE CORNER'S TEMPERATURE
* A drive found by a steady-state run of the same circuit (emf_set, in V) takes the place of the fit.
let celsius = $temp
let warm = celsius - 27
let emf = p_emf + warm*p_emf_per_k + warm*warm*p_emf_per_k2
if p_emf_set > 0
  let emf = p_emf_set
end
alterparam emf = $&emf
reset

* ISOLBOX JUNCTION
* fcs of the p-well junction is set after the reset so that its sidewall charge does not step, as in
* benches/rf_point.inc.
let fcs_well = 0.52025 + 1.0575e-4*(celsius - 27) + 3.17e-7*(celsius - 27)*(celsius - 27)
altermod xdut.xrect.xd1.xdpwdnw:dincaparea_mod fcs = $&fcs_well
altermod xdut.xrect.xd2.xdpwdnw:dincaparea_mod fcs = $&fcs_well
altermod xdut.xrect.xd3.xdpwdnw:dincaparea_mod fcs = $&fcs_well
altermod xdut.xrect.xd4.xdpwdnw:dincaparea_mod fcs = $&fcs_well

* FROM EMPTY CAPACITORS
* The run stops 1 us after rst_n first rises through 0.6 V, which is long enough for the load that
* the release switches on to pull the output through its dip, or at tstop if reset is never released.
let period = 1/915e6
let tstep = period/64
let tmax = period/40
save v(vrect) v(vout) v(rst_n)
stop when v(rst_n) > 0.6
tran $&tstep $&p_tstop 0 $&tmax uic
let first_rise = time[length(time) - 1]
if first_rise < 0.999*p_tstop
  let tend = first_rise + 1u
  delete all
  stop when time > $&tend
  resume
end

* RESET
* rst_n counts as released above half of vout, with vout above 0.3 V. Every fall after the first
* release is counted, so a tag reset by its own load shows at least one.
let points = length(time)
let last = points - 1
let index = vector(points)
let released = (v(rst_n) gt 0.5*v(vout)) * (v(vout) gt 0.3)
let vout_end_v = v(vout)[last]
let vrect_end_v = v(vrect)[last]
let end_us = time[last]*1e6
echo "vin_pp_set = $&p_vin_pp"
if vecmax(released) < 0.5
  echo "vout_end_v = $&vout_end_v"
  echo "vrect_end_v = $&vrect_end_v"
  echo "error: rst_n never released in $&end_us us"
  quit 1
end
let first_release = points - vecmax(released*(points - index))
let release_us = time[first_release]*1e6
let falls = released[first_release,last-1]*(1 - released[first_release+1,last])
let reset_falls = mean(falls)*length(falls)
let end_released = released[last]

echo "release_us = $&release_us"
echo "reset_falls = $&reset_falls"
echo "end_released = $&end_released"
echo "vout_end_v = $&vout_end_v"
echo "vrect_end_v = $&vrect_end_v"
.endc
.end
