bias block testbench
.include corner.spice
.include circuits/bias.spice

.option gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear

* chip-side loads on the bias nets
.subckt loads vdd nbias pbias
elo nlo 0 vdd 0 0.15
ehi nhi 0 vdd 0 0.85
emid nmid 0 vdd 0 0.6
xn1 nlo nbias 0 0 sg13_hv_nmos w=4u l=20u
xn2 nlo nbias 0 0 sg13_hv_nmos w=4u l=20u
xn3 nlo nbias 0 0 sg13_hv_nmos w=4u l=20u
xn4 nlo nbias 0 0 sg13_hv_nmos w=4u l=20u
xn5 nlo nbias 0 0 sg13_hv_nmos w=4u l=20u
xn6 nlo nbias 0 0 sg13_hv_nmos w=4u l=20u
xn7 nlo nbias 0 0 sg13_hv_nmos w=4u l=20u
xn8 nlo nbias 0 0 sg13_hv_nmos w=4u l=20u
xn9 nlo nbias 0 0 sg13_hv_nmos w=4u l=20u
xn10 nlo nbias 0 0 sg13_hv_nmos w=4u l=20u
xn11 nhi nbias 0 0 sg13_hv_nmos w=4u l=20u
xn12 nhi nbias 0 0 sg13_hv_nmos w=4u l=20u
xn13 nhi nbias 0 0 sg13_hv_nmos w=4u l=20u
xn14 nhi nbias 0 0 sg13_hv_nmos w=4u l=20u
xn15 nhi nbias 0 0 sg13_hv_nmos w=4u l=20u
xn16 nhi nbias 0 0 sg13_hv_nmos w=4u l=20u
xn17 nhi nbias 0 0 sg13_hv_nmos w=4u l=20u
xn18 nhi nbias 0 0 sg13_hv_nmos w=4u l=20u
xn19 nhi nbias 0 0 sg13_hv_nmos w=4u l=20u
xn20 nhi nbias 0 0 sg13_hv_nmos w=4u l=20u
xp1 nlo pbias vdd vdd sg13_hv_pmos w=4u l=20u
xp2 nlo pbias vdd vdd sg13_hv_pmos w=4u l=20u
xp3 nmid pbias vdd vdd sg13_hv_pmos w=4u l=20u
xp4 nmid pbias vdd vdd sg13_hv_pmos w=4u l=20u
cnbias nbias 0 50f
cpbias pbias 0 50f
.ends

* one bias block with its loads and dac diode, meters outside
.subckt bench sup vdd vddpin vsspin nbias pbias dacref dacpin dun dunsrc dup dupsrc
rsup sup vdd 1
xbias vddpin vsspin nbias pbias dacref bias
xload vdd nbias pbias loads
eun dunsrc 0 vdd 0 0.5
xun dun nbias 0 0 sg13_hv_nmos w=4u l=20u
eup dupsrc 0 vdd 0 0.5
xup dup pbias vdd vdd sg13_hv_pmos w=4u l=20u
xdac dacpin dacpin vdd vdd sg13_hv_pmos w=20u l=4u
.ends

* a starts in the on state, b and c ramp the supply over 1 us and 1 ms
vsupa supa 0 {vdd}
vsupb supb 0 pwl(0 0 1u {vdd})
vsupc supc 0 pwl(0 0 1m {vdd})

xa supa vdda vddpa vsspa nba pba dra drpa duna dunsa dupa dupsa bench
xb supb vddb vddpb vsspb nbb pbb drb drpb dunb dunsb dupb dupsb bench
xc supc vddc vddpc vsspc nbc pbc drc drpc dunc dunsc dupc dupsc bench

* current meters
vdda vdda vddpa 0
vddb vddb vddpb 0
vddc vddc vddpc 0
vssa vsspa 0 0
vssb vsspb 0 0
vssc vsspc 0 0
vuna dunsa duna 0
vunb dunsb dunb 0
vunc dunsc dunc 0
vupa dupa dupsa 0
vupb dupb dupsb 0
vupc dupc dupsc 0
vdra drpa dra 0
vdrb drpb drb 0
vdrc drpc drc 0

* on-state guess for a
.nodeset v(nba)=0.73 v(pba)=2.35

.control
save all @n.xb.xbias.xsd.nsg13_hv_pmos[ids] @n.xb.xbias.xsk.nsg13_hv_nmos[ids]
tran 0.1u 1.2m 0 1u

* figures at the end of the 1 us ramp run
meas tran iu find i(vunb) at=1.2m
meas tran iup find i(vupb) at=1.2m
meas tran idref find i(vdrb) at=1.2m
meas tran issvss find i(vssb) at=1.2m
let ist = abs(@n.xb.xbias.xsd.nsg13_hv_pmos[ids]) + abs(@n.xb.xbias.xsk.nsg13_hv_nmos[ids])
meas tran istart find ist at=1.2m

* supply current is taken at the vss pin, so the dacref sink is included
let iu_na = iu*1e9
let iu_p_na = iup*1e9
let idref_na = idref*1e9
let istart_na = istart*1e9
let supply_ua = issvss*1e6
print iu_na iu_p_na idref_na istart_na supply_ua

* start-up against the on-state run, 100 us after each ramp
meas tran iuon1 find i(vuna) at=101u
meas tran iuon2 find i(vuna) at=1.1m
meas tran iub find i(vunb) at=101u
meas tran iuc find i(vunc) at=1.1m
meas tran iubend find i(vunb) at=1.2m
meas tran iucend find i(vunc) at=1.2m
let bias_ratio_1us = iub/iuon1
let bias_ratio_1ms = iuc/iuon2

* settling is the last exit from a 2 % band around the final value, 0 if inside by the ramp end
let errb = abs(i(vunb)/iubend - 1)
let errc = abs(i(vunc)/iucend - 1)
let tsb = 1.2m
let tsc = 1.2m
meas tran tsb when errb=0.02 fall=last
meas tran tsc when errc=0.02 fall=last
let settle_us_1us = (tsb - 1u)*1e6
let settle_us_1ms = (tsc - 1m)*1e6
if settle_us_1us < 0
  let settle_us_1us = 0
end
if settle_us_1ms < 0
  let settle_us_1ms = 0
end
print bias_ratio_1us settle_us_1us bias_ratio_1ms settle_us_1ms

* worst of both ramps
let bias_ratio = bias_ratio_1us
if abs(bias_ratio_1ms - 1) > abs(bias_ratio_1us - 1)
  let bias_ratio = bias_ratio_1ms
end
let settle_us = settle_us_1us
if settle_us_1ms > settle_us_1us
  let settle_us = settle_us_1ms
end
print bias_ratio settle_us
.endc
.end
