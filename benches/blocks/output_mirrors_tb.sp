output_mirrors block testbench
.include corner.spice
.include circuits/output_mirrors.spice

.option gmin=1e-15 abstol=1e-15 reltol=1e-5

* follower drain currents at the idle current
vdd vdd 0 {vdd}
imn dp 0 300n
imp vdd dn 300n

* readout virtual node
vread read 0 {vdd/2}
rread read out 10k
cread out 0 2p

xdut vdd 0 dp dn out output_mirrors

.control
op
let offset_pa = i(vread) * 1e12
let dp_v = v(dp)
let dn_v = v(dn)
let foldn_v = v(xdut.foldn)
let foldp_v = v(xdut.foldp)
print offset_pa dp_v dn_v foldn_v foldp_v

* each path stepped by 25 and 300 nA above idle, read as its incremental division ratio
dc imn 300n 600n 25n
let ratio_dp_25 = 25n / (i(vread)[0] - i(vread)[1])
let ratio_dp_300 = 300n / (i(vread)[0] - i(vread)[12])
print ratio_dp_25 ratio_dp_300
dc imp 300n 600n 25n
let ratio_dn_25 = 25n / (i(vread)[1] - i(vread)[0])
let ratio_dn_300 = 300n / (i(vread)[12] - i(vread)[0])
print ratio_dn_25 ratio_dn_300
.endc
.end
