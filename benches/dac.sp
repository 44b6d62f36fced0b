Divimo trim DAC, every signed code at zero input
.include benches/fixture.spice
.include benches/restart.spice
vsupply vdd_set 0 {vdd}
rsupply vdd_set vdd 1

.control
set wr_singlescale
set wr_vecnames
dc vrestart 0 0 1 vcode 0 31 1
let code = v(code)
let iout = i(vread)
let ibias = -i(vprobe)
wrdata dac_codes_up.dat code iout ibias
dc vrestart 0 0 1 vcode -1 -31 -1
let code = v(code)
let iout = i(vread)
let ibias = -i(vprobe)
wrdata dac_codes_down.dat code iout ibias
dc ifar -300n 300n 25n
let iout = i(vread)
let ibias = -i(vprobe)
wrdata dac_slope.dat iout ibias
.endc
.end
