* Binharv regulator: reference, error amplifier, pass device, divider, output capacitor and reset
.subckt bh_reg vrect vout gnd range trim3 trim2 trim1 trim0 rst_n
xvref vrect gnd trim3 trim2 trim1 trim0 vref nbias bh_vref
xota vrect gnd fb vref gate nbias bh_ota
xpass vrect gnd gate vout fb vref nbias bh_pass
xdiv vout gnd range fb fpor bh_div
xcout vout gnd bh_cout
xpor vrect vout gnd vref fpor nbias rst_n bh_por
.ends bh_reg
