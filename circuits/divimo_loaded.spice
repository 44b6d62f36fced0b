.subckt divimo vdd vss in out vctrl trim0 trim1 trim2 trim3 trim4 trim5
xcore vdd vss in out vctrl nbias core
xbias vdd vss nbias pbias dacref bias
xdac vdd vss in dacref trim0 trim1 trim2 trim3 trim4 trim5 trim_dac
cw_nbias nbias vss 16f ; top-level wire of the drawn macro, bias to core, from its extraction
cw_dacref dacref vss 50f ; top-level wire of the drawn macro, 650 um of metal5 over the core
.ends
