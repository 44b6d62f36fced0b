Divimo input loop, opened at the amplifier's inverting input
.include benches/fixture.spice
vsupply vdd_set 0 {vdd}
rsupply vdd_set vdd 1

* loop break, a short at dc and open in ac
lbreak in inn 1g
cinject inn drive 1
vdrive drive 0 dc 0 ac 1

.nodeset v(in)={vdd/2}

* the inductor loads in, by about 8 % in quadrature at 0.1 mHz and less above, and the dominant
* pole lies near 7 mHz, so the sweep starts at 0.1 mHz where both leave the gain flat. Above
* 100 kHz the loop gain is under -70 dB, so a phase that has not reached -180 degrees by then
* gives no gain margin
.control
set wr_singlescale
set wr_vecnames
op
let ibias = -i(vprobe)
let input_error = v(in) - v(vctrl)
wrdata stability_op.dat ibias input_error
ac dec 20 0.1m 100k
let loop_real = real(-v(in)/v(inn))
let loop_imag = imag(-v(in)/v(inn))
wrdata stability.dat loop_real loop_imag
.endc
.end
