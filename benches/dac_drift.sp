Divimo trim DAC span at 0, 27 and 70 C
.include benches/fixture.spice
vsupply vdd_set 0 {vdd}
rsupply vdd_set vdd 1

.control
set wr_singlescale
set wr_vecnames
option temp = 0
dc vcode -31 31 62
let iout = i(vread)
let ibias = -i(vprobe)
wrdata dac_drift_0.dat iout ibias
option temp = 27
dc vcode -31 31 62
let iout = i(vread)
let ibias = -i(vprobe)
wrdata dac_drift_27.dat iout ibias
option temp = 70
dc vcode -31 31 62
let iout = i(vread)
let ibias = -i(vprobe)
wrdata dac_drift_70.dat iout ibias
.endc
.end
