* cells as a run gives them, with a flat core
.subckt bias vdd vss nbias pbias dacref
r1 nbias vss 1meg
.ends bias
.subckt core vdd vss in out vctrl nbias
r2 in out 1meg
.ends core
.subckt trim_dac vdd vss in dacref trim0 trim1 trim2 trim3 trim4 trim5
r3 in vss 1g
.ends trim_dac
