Binharv quiescent current of the regulator at no load
.param range12=1 code=8 iload=0

.include spice/bh_reg.spice

vsupply supply 0 pwl(0 0 2u {vdd})
vsense supply vrect 0
xreg vrect vout 0 range trim3 trim2 trim1 trim0 rst_n bh_reg

* STRAPS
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
iload vout 0 {iload}
cload vout 0 10p

.control
set num_threads=1
save v(vout) i(vsense)
tran 10n 25u 0 10n
linearize v(vout) i(vsense)
let last = length(time) - 1
let window = floor(5u/(time[1] - time[0]))
let iq_ua = mean(i(vsense)[last-window,last])*1e6
let vout_v = mean(v(vout)[last-window,last])
echo "iq_ua = $&iq_ua"
echo "vout_v = $&vout_v"
.endc
.end
