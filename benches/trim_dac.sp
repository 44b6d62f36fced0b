Divimo trim DAC alone, LSB over every signed code
vsupply vdd 0 {vdd}

* bias stand-in for the reference, and in held near its level in the core
idref dacref 0 100n
vin in 0 {vdd-1.0}

* trim pins from a signed code, sign-magnitude, through 1 kohm
vcode code 0 0
btrim0 pin0 0 v=v(vdd)*(floor((abs(v(code))+0.5)/1)-2*floor((abs(v(code))+0.5)/2))
btrim1 pin1 0 v=v(vdd)*(floor((abs(v(code))+0.5)/2)-2*floor((abs(v(code))+0.5)/4))
btrim2 pin2 0 v=v(vdd)*(floor((abs(v(code))+0.5)/4)-2*floor((abs(v(code))+0.5)/8))
btrim3 pin3 0 v=v(vdd)*(floor((abs(v(code))+0.5)/8)-2*floor((abs(v(code))+0.5)/16))
btrim4 pin4 0 v=v(vdd)*(floor((abs(v(code))+0.5)/16)-2*floor((abs(v(code))+0.5)/32))
btrim5 pin5 0 v=v(vdd)*(v(code) > -0.5 ? 1 : 0)
rtrim0 pin0 trim0 1k
rtrim1 pin1 trim1 1k
rtrim2 pin2 trim2 1k
rtrim3 pin3 trim3 1k
rtrim4 pin4 trim4 1k
rtrim5 pin5 trim5 1k

xdut vdd 0 in dacref trim0 trim1 trim2 trim3 trim4 trim5 trim_dac

.control
dc vcode -31 31 1
let code = v(code)
let injected = i(vin)

* least-squares slope over the 63 codes, and the single steps
let code_offset = code - mean(code)
let injected_offset = injected - mean(injected)
let lsb_na = mean(code_offset * injected_offset) / mean(code_offset * code_offset) * 1e9
let steps = injected[1,62] - injected[0,61]
let step_max_na = vecmax(steps) * 1e9
let step_min_na = vecmin(steps) * 1e9
let span_na = (injected[62] - injected[0]) * 1e9
echo "lsb_na = $&lsb_na"
echo "step_max_na = $&step_max_na"
echo "step_min_na = $&step_min_na"
echo "span_na = $&span_na"
.endc
.end
