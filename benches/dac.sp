Divimo trim DAC, every signed code at zero input
.include benches/fixture.spice
vsupply vdd_set 0 {vdd}
rsupply vdd_set vdd 1

.control
set wr_singlescale
set wr_vecnames
dc vcode -31 31 1
let iout = i(vread)
let ibias = -i(vprobe)
wrdata dac_codes.dat iout ibias
dc ifar -300n 300n 25n
let iout = i(vread)
let ibias = -i(vprobe)
wrdata dac_slope.dat iout ibias
.endc
.end
