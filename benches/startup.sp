Divimo start-up from a supply ramp, against the running state of the same die
.include benches/fixture.spice
.param supply_ramp_us=1 supply_on=0
vsupply vdd_set 0 pwl(0 {supply_on*vdd} {supply_ramp_us*1u} {vdd})
rsupply vdd_set vdd 1
vramp ramp_us 0 {supply_ramp_us}

.control
set wr_singlescale
set wr_vecnames

* running state: supply held on, operating point from the .nodeset of the fixture
alterparam supply_on = 1
reset
op
let ibias_on = -i(vprobe)
wrdata startup_on.dat ibias_on

* power-up: every node starts at 0 V with the supply, as on an unpowered chip; the closed
* loop brings in to vctrl within milliseconds, so the run lasts 12 ms past the longest ramp
alterparam supply_on = 0
reset
tran 1u 13m 0 2u uic
let ibias_ramp = -i(vprobe)
let isupply = -i(vsupply)
let ramp_us = v(ramp_us)
let input_error = v(in) - v(vctrl)
wrdata startup.dat ibias_ramp isupply ramp_us input_error
.endc
.end
