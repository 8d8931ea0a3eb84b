* Trim table: the whole front end from a DC rectified node, every code in turn

* SUPPLY AND ANTENNA PINS
vsupply vrect 0 {supply}
rantp rfp 0 50
rantn rfn 0 50

* DEVICE UNDER TEST
xdut rfp rfn vrect vout 0 range trim3 trim2 trim1 trim0 rst_n binharv

* STATIC PINS
* The trim pins are driven through the straps' 10 kOhm from levels that follow one swept code, so that
* one parsed circuit, and one mismatch draw, serves all 16 codes. Over the sweep from 0 to 45 the code
* rises from 0 to 15, falls back to 0 and rises again, with each pin moving linearly between
* neighbouring codes.
rrange range vrect 10k

* The offsets inside floor keep a code that the solver returns a hair below an integer on its own bits.
.func tcode(s) {15 - abs(15 - abs(s - 30))}
.func tbase(s) {floor(tcode(s) + 1e-6)}
.func tbit(n, k) {floor(n/k + 1e-6) - 2*floor(n/(2*k) + 1e-6)}
.func tlevel(s, k) {tbit(tbase(s), k) + (tcode(s) - tbase(s))*(tbit(tbase(s) + 1, k) - tbit(tbase(s), k))}
vsweep sweep 0 0
bbit3 level3 0 v={supply}*tlevel(v(sweep), 8)
bbit2 level2 0 v={supply}*tlevel(v(sweep), 4)
bbit1 level1 0 v={supply}*tlevel(v(sweep), 2)
bbit0 level0 0 v={supply}*tlevel(v(sweep), 1)
rtrim3 trim3 level3 10k
rtrim2 trim2 level2 10k
rtrim1 trim1 level1 10k
rtrim0 trim0 level0 10k

* LOAD
iload vout 0 {iload_trim}
cload vout 0 10p

* Newton from zero often fails on the reset block's Schmitt inverter, so the first point starts at the
* regulated point.
.nodeset v(vout)=1.2 v(rst_n)=1.2 v(xdut.xreg.gate)={supply - 0.62} v(xdut.xreg.fb)=0.9
+ v(xdut.xreg.vref)=0.9

.control
set num_threads=1

* CONTINUATION OVER THE CODES
* Each point starts from the one before, and there is no transient fallback. A power-up from this stiff
* supply can end in the relaxation cycle of the pass device's pull-up (sample 10 at tt, 0.94 to 1.58 V
* with a period of 0.46 us), which no check on one time point can tell from a regulated point. The
* first rise only brings the circuit onto its branch, because the first Newton point can differ from
* the one that the sweep comes back to (vout 5.5 mV low at code 0 of sample 7 at tt).
save v(sweep) v(vout) v(xdut.xreg.fb) v(xdut.xreg.vref)
dc vsweep 0 45 0.0625
let points = length(v(sweep))
if points < 721
  echo "error: the sweep over the codes stopped after $&points of 721 points"
  quit 1
end
let order = vector(points)

* CHECKS
* The table is read on the fall and on the second rise. A point out of regulation would give the search
* a wrong table. The bound leaves room for the input pair's offset in mismatch (7.4 mV in one sample at
* tt). A step from the code below outside a quarter to two and a half nominal steps (14.9 mV) is a
* point on another branch, and so is a code whose points on the fall and on the rise differ.
let code = 0
let up_index = 0
let down_index = 0
let balance_mv = 0
let vout_code = 0
let vout_down = 0
let split_mv = 0
let vout_last = 0
let step_v = 0
while code < 16
  let up_index = vecmax((abs(v(sweep) - 30 - code) lt 0.01)*order)
  let down_index = vecmax((abs(v(sweep) - 30 + code) lt 0.01)*order)
  let balance_mv = 1e3*(v(xdut.xreg.fb)[up_index] - v(xdut.xreg.vref)[up_index])
  let vout_code = v(vout)[up_index]
  let vout_down = v(vout)[down_index]
  let split_mv = 1e3*(vout_down - vout_code)
  let step_v = vout_code - vout_last
  if abs(balance_mv) > 25
    echo "error: code $&code is out of regulation, fb - vref = $&balance_mv mV, vout $&vout_code V"
    quit 1
  end
  if abs(split_mv) > 1
    echo "error: code $&code has two operating points, vout $&vout_code V on the rise and $&vout_down V on the fall"
    quit 1
  end
  if code > 0 & (step_v < 3.7m | step_v > 37m)
    echo "error: code $&code is out of line, step $&step_v V from the code below, vout $&vout_code V"
    quit 1
  end
  echo "trim_point $&code $&vout_code"
  let vout_last = vout_code
  let code = code + 1
end
.endc
