Divimo recovery from an input overload of either sign and from a supply dip
.include benches/fixture.spice

* stimulus
* a source overload charges cdl until the drain junctions of the input diode clamp in above
* vdd, and the recovery grows with that charge, so the overload lasts until in has clamped at
* every corner
.param normal_na=100 overload_ua=3 overload_ms=2 edge_us=1
.param dip_v=2.5 dip_us=20
.param lead_ms=0.2 dip_window_ms=2 source_window_ms=4 sink_lead_ms=1 sink_window_ms=2

* event times
.param edge={edge_us*1u}
.param dip_start={lead_ms*1m}
.param dip_end={dip_start+2*edge+dip_us*1u}
.param source_start={dip_end+dip_window_ms*1m}
.param source_end={source_start+2*edge+overload_ms*1m}
.param sink_step={source_end+source_window_ms*1m}
.param sink_start={sink_step+edge+sink_lead_ms*1m}
.param sink_end={sink_start+2*edge+overload_ms*1m}
.param stop={sink_end+sink_window_ms*1m}

vsupply vdd_set 0 pwl(0 {vdd} {dip_start} {vdd} {dip_start+edge} {dip_v}
+ {dip_end-edge} {dip_v} {dip_end} {vdd})
rsupply vdd_set vdd 1

* electrode current in microamperes, carried as a voltage so that it is written beside the output
vstimulus stimulus 0 pwl(0 {normal_na/1000} {source_start} {normal_na/1000}
+ {source_start+edge} {overload_ua} {source_end-edge} {overload_ua} {source_end} {normal_na/1000}
+ {sink_step} {normal_na/1000} {sink_step+edge} {-normal_na/1000}
+ {sink_start} {-normal_na/1000} {sink_start+edge} {-overload_ua}
+ {sink_end-edge} {-overload_ua} {sink_end} {-normal_na/1000})
gelectrode cell in stimulus 0 1u

* from the running operating point that the .nodeset of the fixture selects; the pwl corners
* set the edges' breakpoints, so a 10 us step only limits the recovery times to 10 us
.tran 1u {stop} 0 10u

.control
set wr_singlescale
set wr_vecnames
run
let iin = v(stimulus)*1u
let iout = i(vread)
let ibias = -i(vprobe)
let vsupply = v(vdd_set)
wrdata recovery.dat iin iout ibias vsupply
.endc
.end
