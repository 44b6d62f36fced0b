Divimo trim DAC range, codes -31 and +31 at zero input
.include benches/fixture.spice
.include benches/restart.spice
vsupply vdd_set 0 {vdd}
rsupply vdd_set vdd 1

.control
set wr_singlescale
set wr_vecnames
dc vrestart 0 0 1 vcode -31 31 62
let code = v(code)
let iout = i(vread)
let ibias = -i(vprobe)
wrdata dac_ends.dat code iout ibias
.endc
.end
