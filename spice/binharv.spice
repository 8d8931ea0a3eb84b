* Binharv RF power front end
.subckt binharv rfp rfn vrect vout gnd range trim3 trim2 trim1 trim0 rst_n
xrect rfp rfn vrect gnd bh_rect
xcstore vrect gnd bh_cstore
xreg vrect vout gnd range trim3 trim2 trim1 trim0 rst_n bh_reg
.ends binharv
