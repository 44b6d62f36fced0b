core block testbench
.include corner.spice
.include circuits/input_stage.spice
.include circuits/unbalanced_pair.spice
.include circuits/output_stage.spice
.include circuits/core.spice

.option gmin=1e-15 abstol=1e-15 reltol=1e-5

* bias stand-in, one nmos unit at the nominal unit current
vdd vdd 0 {vdd}
ibias vdd nbias 250n
xnref nbias nbias 0 0 sg13_hv_nmos w=4u l=20u

* electrode, control voltage and readout as on the chip
vmid mid 0 {vdd/2}
rsol mid cell 10k
cdl cell in 1n
rct cell in 1g
ifar cell in 0
vctrl_source vctrl_set 0 {vdd/2}
rctrl vctrl_set vctrl 50k
vread read 0 {vdd/2}
rread read out 10k
cread out 0 2p

xdut vdd 0 in out vctrl nbias core

.control
op
print v(in) v(xdut.copy) v(xdut.xpair.tail) v(xdut.firstout) v(xdut.xoutput.secout)
print i(vread) i(vdd)
dc ifar -300n 300n 300n
let slope_source = (i(vread)[2] - i(vread)[1]) / 300n
let slope_sink = (i(vread)[1] - i(vread)[0]) / 300n
let offset_pa = i(vread)[1] * 1e12
let attenuation_source_db = 20 * log10(1 / slope_source)
let attenuation_sink_db = 20 * log10(1 / slope_sink)
print offset_pa attenuation_source_db attenuation_sink_db
.endc
.end
