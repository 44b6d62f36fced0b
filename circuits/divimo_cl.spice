.subckt divimo_cl vdd vss in out vctrl trim0 trim1 trim2 trim3 trim4 trim5

* the amplifier's inverting input is a port of the loop core, so a testbench can open the loop there
xloop vdd vss in in out vctrl nbias pbias loop_core
xbias vdd vss nbias pbias dacref bias
xdac vdd vss in dacref trim0 trim1 trim2 trim3 trim4 trim5 trim_dac

* estimated wire loads
cw_in in vss 60f
cw_nbias nbias vss 20f
cw_pbias pbias vss 20f
cw_dacref dacref vss 30f
.ends
