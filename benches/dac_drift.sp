Divimo trim DAC span at 0, 27 and 70 C
.include benches/fixture.spice
.include circuits/divimo.spice
vsupply vdd_set 0 {vdd}
rsupply vdd_set vdd 1

.control
option temp = 0
dc vcode -31 31 62
option temp = 27
dc vcode -31 31 62
option temp = 70
dc vcode -31 31 62

let span_cold = dc1.i(vread)[1] - dc1.i(vread)[0]
let span_room = dc2.i(vread)[1] - dc2.i(vread)[0]
let span_hot = dc3.i(vread)[1] - dc3.i(vread)[0]
let drift_cold = abs(span_cold / span_room - 1) * 100
let drift_hot = abs(span_hot / span_room - 1) * 100
let dac_span_drift_pct = drift_cold
if drift_hot > drift_cold
  let dac_span_drift_pct = drift_hot
end
let dac_span_room_pa = span_room * 1e12
print dac_span_room_pa drift_cold drift_hot dac_span_drift_pct
.endc
.end
