.subckt output_stage vdd vss vctrl firstout nbias out
xdpa firstout firstout vdd vdd sg13_hv_pmos w=2u l=100u   ; firstout diode, four units, 100 um long so xmt copies within 0.3 %
xdpb firstout firstout vdd vdd sg13_hv_pmos w=2u l=100u
xdpc firstout firstout vdd vdd sg13_hv_pmos w=2u l=100u
xdpd firstout firstout vdd vdd sg13_hv_pmos w=2u l=100u
xmt secout firstout vdd vdd sg13_hv_pmos w=2u l=100u      ; transconductor, one unit, m = 1/4
xmk secout nbias vss vss sg13_hv_nmos w=21u l=120u         ; secout sink, about 240 nA, 120 um long for 0.2 % matching
xms vdd vctrl secout vss sg13_hv_nmos w=4u l=40u           ; shunt, one unit
xmba out vctrl secout vss sg13_hv_nmos w=4u l=40u          ; bridging, two units, 2/3 of the split
xmbb out vctrl secout vss sg13_hv_nmos w=4u l=40u
xmn fold nbias vss vss sg13_hv_nmos w=10.85u l=120u         ; class a reference, about 120 nA, width nulls the offset at typical
xda fold fold vdd vdd sg13_hv_pmos w=2.5u l=120u           ; fold diode, long to match xma
xma out fold vdd vdd sg13_hv_pmos w=2.5u l=120u            ; class a source
cw_sec secout vss 20f
cw_fold fold vss 10f
.ends
