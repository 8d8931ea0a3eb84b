* Binharv regulator loop gain, opened at fb between the divider and the amplifier
.param iload=40e-6 range12=1 rsrc=34k

* RECTIFIER AND STORAGE
* The source is corrected after the first operating point so that vrect sits at vdd under load.
vvdd nvdd 0 {vdd}
vsup src 0 {vdd + rsrc*(iload + 8e-6)}
rsrc src vrect {rsrc}
xcstore vrect 0 bh_cstore

* STATIC PINS
rrangehi range vrect {range12 > 0.5 ? 10k : 1e12}
rrangelo range 0 {range12 > 0.5 ? 1e12 : 10k}
rtrim3 trim3 vrect 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* REGULATOR
xvref vrect 0 trim3 trim2 trim1 trim0 vref nbias bh_vref
xota vrect 0 fbamp vref gate nbias bh_ota
xpass vrect 0 gate vout fb vref nbias bh_pass
xdiv vout 0 range fb fpor bh_div
xcout vout 0 bh_cout
xpor vrect vout 0 vref fpor nbias rst_n bh_por

* LOOP BREAK
vinj fbamp fb dc 0 ac 1
iinj 0 fb dc 0 ac 0

* LOAD
iload vout 0 {iload}
cload vout 0 10p

* Newton from zero fails on the reset block's Schmitt inverter in some mismatch samples, and the
* transient fallback then stops. A start at the regulated point lets Newton converge. The gate is left
* free because its drop from vrect runs from 0.38 to 0.74 V over the corners and loads, and a nodeset
* 0.12 V away from it stopped Newton at slow_cold, 40 uA, in the 1.0 V range.
.nodeset v(vrect)={vdd} v(vout)={range12 > 0.5 ? 1.2 : 1.0} v(fb)=0.9 v(fbamp)=0.9
+ v(vref)=0.9 v(rst_n)={range12 > 0.5 ? 1.2 : 1.0}
.csparam p_vdd={vdd}
.csparam p_rsrc={rsrc}

.control
set num_threads=1

* OPERATING POINT
* Newton fails in the 1.0 V range at no load, on the reset block's Schmitt inverter that runs from vout,
* and ngspice then takes the end of a power-up transient from zero instead. Its default of 10 us ends
* inside the start-up overshoot, and its 100 ns first step fails in some mismatch samples.
* Newton is given 1000 iterations in place of 100, with which it reaches the regulated point directly
* where it used to fall back on that transient at every operating point.
* The first point is taken with the source stiff at vdd, where the nodeset holds, and its current sets
* the source for the real one. The source is then corrected until vrect is within 2 mV of vdd, six
* operating points at most, because a point reached by that transient can draw a different current
* from the one before.
optran 1 1 1 10n 100u 0
option itl1=1000
let supply_current = 0
let source_v = 0
let corrections = 0
let vrect_error = 1
alter rsrc = 1
alter vsup dc = $&p_vdd
op
let const.supply_current = -i(vsup)
let const.source_v = p_vdd + p_rsrc*const.supply_current
alter rsrc = $&p_rsrc
alter vsup dc = $&const.source_v
while corrections < 6
  op
  let const.vrect_error = v(nvdd) - v(vrect)
  let const.source_v = v(src) + const.vrect_error
  if abs(const.vrect_error) < 2m
    break
  end
  alter vsup dc = $&const.source_v
  let const.corrections = const.corrections + 1
end
let vrect_v = v(vrect)
let vout_v = v(vout)
let gate_v = v(gate)
let balance_mv = 1000*(v(fb) - v(vref))
print vrect_v vout_v gate_v balance_mv

* An operating point out of regulation, or away from the corner's vdd, would give a loop gain of no
* meaning.
if abs(balance_mv) > 10
  echo "error: fb is not at vref at the operating point"
  quit 1
end
let supply_error_mv = 1000*abs(v(nvdd) - vrect_v)
if supply_error_mv > 10
  echo "error: vrect is $&supply_error_mv mV away from the corner's vdd at the operating point"
  quit 1
end

* VOLTAGE INJECTION
ac dec 20 1 100meg
let voltage_ratio = -v(fb)/v(fbamp)
set voltage_plot = $curplot

* CURRENT INJECTION
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 100meg
let amplifier_current = -i(vinj)
let current_ratio = (1 - amplifier_current)/amplifier_current

* MIDDLEBROOK COMBINATION
let loop_gain = ({$voltage_plot}.voltage_ratio*current_ratio - 1)/({$voltage_plot}.voltage_ratio + current_ratio + 2)
let loop_db = db(loop_gain)
let loop_phase = 180*cph(loop_gain)/pi
meas ac ugf_hz when loop_db=0 fall=1
meas ac crossover_phase_deg find loop_phase at=ugf_hz
let pm_deg = 180 + crossover_phase_deg
let dc_gain_db = loop_db[0]

* The loop has 49 to 58 dB at 1 Hz wherever it regulates. A point with far less is a wrong operating
* point, for example a pass device in dropout, whose margin says nothing about the regulator.
if dc_gain_db < 35
  echo "error: loop gain at 1 Hz is $&dc_gain_db dB, so the operating point does not regulate"
  quit 1
end
print pm_deg dc_gain_db
.endc

.end
