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

.control
set num_threads=1

* Vectors of the loop are made in the constant plot, where every later operating point can see them.
let high = p_supply
let code = 0
let level3 = 0
let level2 = 0
let level1 = 0
let level0 = 0
let balance_mv = 0
let vout_code = 0
while code < 16
  let level3 = high*floor(code/8)
  let level2 = high*(floor(code/4) - 2*floor(code/8))
  let level1 = high*(floor(code/2) - 2*floor(code/4))
  let level0 = high*(code - 2*floor(code/2))
  alter vbit3 dc = $&level3
  alter vbit2 dc = $&level2
  alter vbit1 dc = $&level1
  alter vbit0 dc = $&level0
  op

  * A point out of regulation, or one that ngspice reached by its transient fallback with the loop
  * elsewhere, would give the search a wrong table. The bound leaves room for the input pair's offset
  * in mismatch (7.4 mV in one sample at tt).
  let balance_mv = 1e3*(v(xdut.xreg.fb) - v(xdut.xreg.vref))
  if abs(balance_mv) > 25
    echo "error: code $&code is out of regulation, fb - vref = $&balance_mv mV"
    quit 1
  end
  let vout_code = v(vout)
  echo "trim_point $&code $&vout_code"
  let code = code + 1
end
.endc
