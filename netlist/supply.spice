* supply: reference and regulator of the wake-up receiver
.subckt supply vin gnd vout sense trim0 trim1 trim2 trim3 trim4 wellsel
xvref vin gnd vref nbias vref
xamp vin gnd vref fb gate nbias erramp
xpass vin gnd gate vout wellsel nbias passdev
xdiv vin gnd sense fb trim0 trim1 trim2 trim3 trim4 divider
xcout vout gnd cout
.ends supply
