* Trim table: the whole front end from a DC rectified node, every code in turn

* SUPPLY AND ANTENNA PINS
vsupply vrect 0 {supply}
rantp rfp 0 50
rantn rfn 0 50

* DEVICE UNDER TEST
xdut rfp rfn vrect vout 0 range trim3 trim2 trim1 trim0 rst_n binharv

* STATIC PINS
* The trim pins are driven through the straps' 10 kOhm from sources that the control block sets for
* each code, so that one parsed circuit, and one mismatch draw, serves all 16 codes.
rrange range vrect 10k
vbit3 level3 0 0
vbit2 level2 0 0
vbit1 level1 0 0
vbit0 level0 0 0
rtrim3 trim3 level3 10k
rtrim2 trim2 level2 10k
rtrim1 trim1 level1 10k
rtrim0 trim0 level0 10k

* LOAD
iload vout 0 {iload_trim}
cload vout 0 10p
.csparam p_supply={supply}

* Newton from zero often fails on the reset block's Schmitt inverter, so it starts at the regulated
* point.
.nodeset v(vout)=1.2 v(rst_n)=1.2 v(xdut.xreg.gate)={supply - 0.62} v(xdut.xreg.fb)=0.9
+ v(xdut.xreg.vref)=0.9

.control
set num_threads=1

* The fallback of a failed Newton powers the circuit up from the supply. Its default 10 us can end
* before the loop has settled, so it is given 100 us. Newton can also land on a point with the
* reference on its high branch (1.13 V in one sample at code 15), so a code out of line is taken
* again by the power-up alone.
optran 1 1 1 10n 100u 0

* Vectors of the loop are made in the constant plot, where every later operating point can see them.
let high = p_supply
let code = 0
let level3 = 0
let level2 = 0
let level1 = 0
let level0 = 0
let balance_mv = 0
let vout_code = 0
let vout_last = 0
let step_v = 0
let tries = 0
let in_line = 0
while code < 16
  let tries = 0
  let in_line = 0
  while tries < 2
    let level3 = high*floor(code/8)
    let level2 = high*(floor(code/4) - 2*floor(code/8))
    let level1 = high*(floor(code/2) - 2*floor(code/4))
    let level0 = high*(code - 2*floor(code/2))
    alter vbit3 dc = $&level3
    alter vbit2 dc = $&level2
    alter vbit1 dc = $&level1
    alter vbit0 dc = $&level0
    if tries > 0
      optran 0 0 0 10n 100u 0
    end
    op
    optran 1 1 1 10n 100u 0
    let tries = tries + 1

    * A point out of regulation, or one that ngspice reached by its transient fallback with the loop
    * elsewhere, would give the search a wrong table. The bound leaves room for the input pair's offset
    * in mismatch (7.4 mV in one sample at tt). A step from the code below outside a quarter to two and
    * a half nominal steps (14.9 mV) is a point on another branch.
    let balance_mv = 1e3*(v(xdut.xreg.fb) - v(xdut.xreg.vref))
    let vout_code = v(vout)
    let step_v = vout_code - vout_last
    let in_line = 1
    if abs(balance_mv) > 25
      let in_line = 0
    end
    if code > 0 & (step_v < 3.7m | step_v > 37m)
      let in_line = 0
    end
    if in_line > 0
      break
    end
    echo "code $&code out of line (vout $&vout_code V, fb - vref $&balance_mv mV), taken again from power-up"
  end
  if in_line < 1
    echo "error: code $&code is out of regulation or out of line, fb - vref = $&balance_mv mV, vout $&vout_code V"
    quit 1
  end
  echo "trim_point $&code $&vout_code"
  let vout_last = vout_code
  let code = code + 1
end
.endc
