.subckt divimo vdd vss in out vctrl trim0 trim1 trim2 trim3 trim4 trim5
xcore vdd vss in out vctrl nbias core
xbias vdd vss nbias pbias dacref bias
xdac vdd vss in dacref trim0 trim1 trim2 trim3 trim4 trim5 trim_dac
.ends
