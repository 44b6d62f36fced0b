.subckt divimo vdd vss in out vctrl trim0 trim1 trim2 trim3 trim4 trim5
xcore vdd vss in out vctrl nbias core
xbias vdd vss nbias pbias dacref bias
xdac vdd vss in dacref trim0 trim1 trim2 trim3 trim4 trim5 trim_dac
cw_nbias nbias vss 30f ; bias to the core's reference, about 150 um
cw_dacref dacref vss 20f ; bias to the dac, over the core
.ends
