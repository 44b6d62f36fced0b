.param iin=0 vctrl_error=0 code=0
.param double_layer=1n solution=10k
.option gmin=1e-15 abstol=1e-15

* half-supply references follow the bench supply vdd_set, as on the chip, so that
* the readout node never drives an unpowered vdd during a supply ramp

* electrode, randles cell returned to half supply
emid mid 0 vdd_set 0 0.5
rsol mid cell {solution}
cdl cell in {double_layer}
rct cell in 1g
ifar cell in {iin}

* control voltage
bctrl vctrl_set 0 v=v(vdd_set)/2+{vctrl_error}
rctrl vctrl_set vctrl 50k

* readout virtual node
eread read_ref 0 vdd_set 0 0.5
vread read read_ref 0
rread read out 10k
cread out 0 2p

* trim pins from a signed code, sign-magnitude, through 1 kohm
vcode code 0 {code}
btrim0 pin0 0 v=v(vdd_set)*(floor((abs(v(code))+0.5)/1)-2*floor((abs(v(code))+0.5)/2))
btrim1 pin1 0 v=v(vdd_set)*(floor((abs(v(code))+0.5)/2)-2*floor((abs(v(code))+0.5)/4))
btrim2 pin2 0 v=v(vdd_set)*(floor((abs(v(code))+0.5)/4)-2*floor((abs(v(code))+0.5)/8))
btrim3 pin3 0 v=v(vdd_set)*(floor((abs(v(code))+0.5)/8)-2*floor((abs(v(code))+0.5)/16))
btrim4 pin4 0 v=v(vdd_set)*(floor((abs(v(code))+0.5)/16)-2*floor((abs(v(code))+0.5)/32))
btrim5 pin5 0 v=v(vdd_set)*(v(code) > -0.5 ? 1 : 0)
rtrim0 pin0 trim0 1k
rtrim1 pin1 trim1 1k
rtrim2 pin2 trim2 1k
rtrim3 pin3 trim3 1k
rtrim4 pin4 trim4 1k
rtrim5 pin5 trim5 1k

* the instance xdut of the top cell is added by the bench command, because each configuration
* supplies its own top cell

* the beta multiplier also has an unstable operating point near twice its current,
* which a dc solution can land on, so every analysis starts from the running state
.nodeset v(xdut.nbias)=0.72 v(xdut.pbias)={vdd-0.95}

* bias reference probe, a unit copy that loads nothing
bprobe probe_gate 0 v=v(xdut.nbias)
xprobe probe_drain probe_gate 0 0 sg13_hv_nmos w=4u l=20u
vprobe probe_drain 0 {vdd/2}
