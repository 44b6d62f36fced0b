Divimo core alone, attenuation in both directions
vsupply supply 0 {vdd}
rsupply supply vdd 1

* bias stand-in, one nmos unit at the nominal unit current
ibias vdd nbias 250n
xnref nbias nbias 0 0 sg13_hv_nmos w=4u l=20u

* electrode, randles cell returned to half supply
vmid mid 0 {vdd/2}
rsol mid cell 10k
cdl cell in 1n
rct cell in 1g
ifar cell in 0

* control voltage and readout virtual node
vctrl_source vctrl_set 0 {vdd/2}
rctrl vctrl_set vctrl 50k
vread read 0 {vdd/2}
rread read out 10k
cread out 0 2p

xdut vdd 0 in out vctrl nbias core

.control
dc ifar -300n 300n 300n
let iout = i(vread)
let core_attenuation_sink_db = 20 * log10(300n / (iout[1] - iout[0]))
let core_attenuation_source_db = 20 * log10(300n / (iout[2] - iout[1]))
print core_attenuation_source_db core_attenuation_sink_db
.endc
.end
