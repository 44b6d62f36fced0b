trim_dac block testbench
.include corner.spice
.include circuits/trim_dac.spice
.option gmin=1e-15 abstol=1e-15

vdd vdd 0 {vdd}
idref dacref 0 100n
vin in 0 {vdd-1.0}

vt0 drive0 0 0
vt1 drive1 0 0
vt2 drive2 0 0
vt3 drive3 0 0
vt4 drive4 0 0
vt5 drive5 0 0
rt0 drive0 trim0 1k
rt1 drive1 trim1 1k
rt2 drive2 trim2 1k
rt3 drive3 trim3 1k
rt4 drive4 trim4 1k
rt5 drive5 trim5 1k

xdac vdd 0 in dacref trim0 trim1 trim2 trim3 trim4 trim5 trim_dac

.control
op
let high = v(vdd)
let headroom = v(vdd) - v(dacref)
set high = "$&high"
set headroom = "$&headroom"
setplot new
set results = $curplot
let current = vector(63)
let supply = vector(63)
let dump = vector(63)
let code = -31
let index = 0

* sweep signed codes
repeat 63
  setplot $results
  let magnitude = abs(code)
  let sign = code gt 0
  let bit0 = (magnitude - 2*floor(magnitude/2)) * $high
  let bit1 = (floor(magnitude/2) - 2*floor(magnitude/4)) * $high
  let bit2 = (floor(magnitude/4) - 2*floor(magnitude/8)) * $high
  let bit3 = (floor(magnitude/8) - 2*floor(magnitude/16)) * $high
  let bit4 = (floor(magnitude/16) - 2*floor(magnitude/32)) * $high
  let bit5 = sign * $high
  alter vt0 dc = $&bit0
  alter vt1 dc = $&bit1
  alter vt2 dc = $&bit2
  alter vt3 dc = $&bit3
  alter vt4 dc = $&bit4
  alter vt5 dc = $&bit5
  op
  let sample = i(vin)
  * the dacref sink current is taken out of the supply
  let draw = -i(vdd) - 100n
  let offset = v(xdac.dump) - v(in)
  set sample = "$&sample"
  set draw = "$&draw"
  set offset = "$&offset"
  setplot $results
  let current[index] = $sample
  let supply[index] = $draw
  let dump[index] = $offset
  let code = code + 1
  let index = index + 1
end

* code 0 with the sign bit set
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $high
op
let sample = i(vin)
set zero_positive = "$&sample"
setplot $results

* figures
let steps = current[1,62] - current[0,61]
let lsb_na = mean(steps) * 1e9
let step_max_na = vecmax(steps) * 1e9
let step_min_na = vecmin(steps) * 1e9
let monotonic = vecmin(steps) gt 0
let span_na = (current[62] - current[0]) * 1e9
* zero_pa is the larger of the two zero codes
let zero_negative = current[31]
let zero_pa = zero_negative * 1e12
if abs($zero_positive) gt abs(zero_negative)
  let zero_pa = $zero_positive * 1e12
end
let supply_ua = vecmax(supply) * 1e6
echo "lsb_na = $&lsb_na"
echo "step_max_na = $&step_max_na"
echo "step_min_na = $&step_min_na"
echo "monotonic = $&monotonic"
echo "span_na = $&span_na"
echo "zero_pa = $&zero_pa"
echo "supply_ua = $&supply_ua"
let dump_low_mv = vecmin(dump) * 1e3
let dump_high_mv = vecmax(dump) * 1e3
echo "dump_low_mv = $&dump_low_mv"
echo "dump_high_mv = $&dump_high_mv"
echo "dacref_drop_v = $headroom"
.endc

.end
