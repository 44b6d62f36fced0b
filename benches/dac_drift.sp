Divimo trim DAC span at 0, 27 and 70 C
.include benches/fixture.spice
.include benches/restart.spice
vsupply vdd_set 0 {vdd}
rsupply vdd_set vdd 1

.control
set wr_singlescale
set wr_vecnames
option temp = 0
dc vrestart 0 0 1 vcode -31 31 62
let code = v(code)
let iout = i(vread)
let ibias = -i(vprobe)
wrdata dac_drift_0.dat code iout ibias
option temp = 27
dc vrestart 0 0 1 vcode -31 31 62
let code = v(code)
let iout = i(vread)
let ibias = -i(vprobe)
wrdata dac_drift_27.dat code iout ibias
option temp = 70
dc vrestart 0 0 1 vcode -31 31 62
let code = v(code)
let iout = i(vread)
let ibias = -i(vprobe)
wrdata dac_drift_70.dat code iout ibias
.endc
.end
