loop amplifier block testbench
.include corner.spice
.include circuits/loop_amp.spice

.option gmin=1e-15 abstol=1e-15 reltol=1e-5

* bias stand-in, one nmos unit at the nominal unit current
vbias_supply bias_supply 0 {vdd}
ibn bias_supply nbias 250n
xnref nbias nbias 0 0 sg13_hv_nmos w=4u l=20u

* closed loop, the input pin held at vctrl through the nmos follower and its idle current
vctrl vctrl 0 {vdd/2}
vdd vdd 0 {vdd}
vload load 0 {vdd}
xclosed vdd 0 vctrl in gn nbias loop_amp
xmn load gn in 0 sg13_hv_nmos w=40u l=2u
iq in 0 300n

* open loop, the error against vctrl on inn and the output held at the closed loop's gn
vopen_supply open_supply 0 {vdd}
verror vctrl inn 0
xopen open_supply 0 vctrl inn gopen nbias loop_amp
egn gopen shift gn 0 1
vshift shift 0 0

.control
op
let gn_v = v(gn)
let offset_mv = (v(in) - v(vctrl)) * 1e3
let supply_na = -i(vdd) * 1e9
let spare_v = v(vdd) - v(gn)
let idle_pa = @n.xclosed.xxa.nsg13_hv_nmos[ids] * 1e12
print gn_v spare_v offset_mv supply_na idle_pa
let low = -gn_v
set shift_low = "$&low"
let high = spare_v
set shift_high = "$&high"

* output current against the error
dc verror -1 1 0.001
let iout = i(vshift)
let zero = 1000
let gm_ns = (iout[zero + 1] - iout[zero - 1]) / 2m * 1e9
let push_na = iout[zero + 300] * 1e9
let pull_na = -iout[zero - 300] * 1e9
let push_large_na = iout[zero + 1000] * 1e9
let pull_large_na = -iout[zero - 1000] * 1e9
print gm_ns push_na pull_na push_large_na pull_large_na

* swing, the output levels at which the current at 1 V of error falls by a tenth
let limit = push_large_na * 0.9e-9
set push_limit = "$&limit"
let limit = pull_large_na * 0.9e-9
set pull_limit = "$&limit"
alter verror dc = 1
dc vshift $shift_low $shift_high 0.005
let iout = i(vshift)
meas dc swing_high_v find v(gopen) when iout=$push_limit fall=last
alter verror dc = -1
dc vshift $shift_low $shift_high 0.005
let iout = -i(vshift)
meas dc swing_low_v find v(gopen) when iout=$pull_limit rise=1
.endc
.end
