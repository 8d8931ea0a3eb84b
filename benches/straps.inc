* Static pins, tied through 10 kOhm as a strap or fuse would tie them. A strap that is not used is left
* as 1 TOhm rather than removed, so one deck serves every code and range.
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
