Divimo start-up from a supply ramp, against a copy started in the on state
.include benches/fixture.spice
.include circuits/core.spice
.include circuits/divimo.spice
.param supply_ramp_us=1
vsupply vdd_set 0 pwl(0 0 {supply_ramp_us*1u} {vdd})
rsupply vdd_set vdd 1
vramp ramp_us 0 {supply_ramp_us}

* second copy, on from the start, with its own electrode, readout and trim drive
vsupply_on vdd_on 0 {vdd}
rsupply_on vdd_on vdd_on_pin 1
vmid_on mid_on 0 {vdd/2}
rsol_on mid_on cell_on 10k
cdl_on cell_on in_on 1n
rct_on cell_on in_on 1g
vctrl_on vctrl_on_set 0 {vdd/2+vctrl_error}
rctrl_on vctrl_on_set vctrl_on 50k
vread_on read_on 0 {vdd/2}
rread_on read_on out_on 10k
cread_on out_on 0 2p
rtrim0_on pin0 trim0_on 1k
rtrim1_on pin1 trim1_on 1k
rtrim2_on pin2 trim2_on 1k
rtrim3_on pin3 trim3_on 1k
rtrim4_on pin4 trim4_on 1k
rtrim5_on pin5 trim5_on 1k
xdut_on vdd_on_pin 0 in_on out_on vctrl_on trim0_on trim1_on trim2_on trim3_on trim4_on trim5_on divimo
bprobe_on probe_gate_on 0 v=v(xdut_on.nbias)
xprobe_on probe_drain_on probe_gate_on 0 0 sg13_hv_nmos w=4u l=20u
vprobe_on probe_drain_on 0 {vdd/2}

.control
set wr_singlescale
set wr_vecnames
tran 1u 1.7m 0 2u
let ibias_ramp = -i(vprobe)
let ibias_on = -i(vprobe_on)
let isupply = -i(vsupply)
let ramp_us = v(ramp_us)
wrdata startup.dat ibias_ramp ibias_on isupply ramp_us
.endc
.end
