follower_stage block testbench
.include corner.spice
.include circuits/follower_stage.spice
.include circuits/output_mirrors.spice

.option gmin=1e-15 abstol=1e-15 reltol=1e-5

* bias stand-in, one pmos unit at the nominal unit current
vdd vdd 0 {vdd}
ibias pbias 0 250n
xpref pbias pbias vdd vdd sg13_hv_pmos w=4u l=20u

* in held at half supply, gn swept above it in place of the loop amplifier
vin in 0 {vdd/2}
vgate gn in 0.9

* readout virtual node
vread read 0 {vdd/2}
rread read out 10k
cread out 0 2p

xfollow vdd 0 in gn gp dp dn pbias follower_stage
xmirror vdd 0 dp dn out output_mirrors

.control
save all @n.xfollow.xmn.nsg13_hv_nmos[ids] @n.xfollow.xmp.nsg13_hv_pmos[ids]
+ @n.xfollow.xmn.nsg13_hv_nmos[gm] @n.xfollow.xmp.nsg13_hv_pmos[gm]
dc vgate 0.6 1.25 1m

* the input current is what vin supplies, so each point is read where the sweep crosses it
let input = i(vgate) - i(vin)
let imn = abs(@n.xfollow.xmn.nsg13_hv_nmos[ids])
let imp = abs(@n.xfollow.xmp.nsg13_hv_pmos[ids])
let gm = @n.xfollow.xmn.nsg13_hv_nmos[gm] + @n.xfollow.xmp.nsg13_hv_pmos[gm]
let vds_mn = v(dp) - v(in)
let vds_mp = v(in) - v(dn)
let vgp = v(gp)
meas dc iq find imn when input=0
meas dc gm_zero find gm when input=0
meas dc gp_v find vgp when input=0
meas dc idle_plus find imn when input=300n
meas dc idle_minus find imp when input=-300n
meas dc vds_mn_v find vds_mn when input=-300n
meas dc vds_mp_v find vds_mp when input=300n
let iq_na = iq * 1e9
let gm_us = gm_zero * 1e6
let idle_plus300_na = idle_plus * 1e9
let idle_minus300_na = idle_minus * 1e9
print iq_na gm_us idle_plus300_na idle_minus300_na
.endc
.end
