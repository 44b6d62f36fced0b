Divimo linearity, both directions
.include benches/fixture.spice
vsupply vdd_set 0 {vdd}
rsupply vdd_set vdd 1

.control
set wr_singlescale
set wr_vecnames
dc ifar -300n 300n 25n
let iout = i(vread)
let ibias = -i(vprobe)
let vin = v(in)
let vctrl = v(vctrl)
wrdata linearity.dat iout ibias vin vctrl
.endc
.end
