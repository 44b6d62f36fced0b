Divimo whole circuit from power-up, electrode steps of 0, +300 and -300 nA
.include benches/fixture.spice
vsupply vdd_set 0 pwl(0 0 10u {vdd})
rsupply vdd_set vdd 1
ielectrode cell in pwl(0 0 15m 0 15.01m 300n 25m 300n 25.01m -300n 35m -300n)

.control
set wr_singlescale
set wr_vecnames
tran 10u 35m 0 20u
let iout = i(vread)
let ibias = -i(vprobe)
let vsupply = v(vdd_set)
wrdata function.dat iout ibias vsupply
.endc
.end
