.subckt output_stage vdd vss vctrl firstout nsink out
xdpa firstout firstout vdd vdd sg13_hv_pmos w=4u l=150u   ; firstout diode, four units, 150 um long for strong inversion, 4 um wide against the 3 nm width spread
xdpb firstout firstout vdd vdd sg13_hv_pmos w=4u l=150u
xdpc firstout firstout vdd vdd sg13_hv_pmos w=4u l=150u
xdpd firstout firstout vdd vdd sg13_hv_pmos w=4u l=150u
xmt secout firstout vdd vdd sg13_hv_pmos w=4u l=150u      ; transconductor, one unit, m = 1/4

* the sink widths set the offset drift: a narrow device gains current against a wide one as
* it warms, and 9 um against 6.2 um cancels the drift of the tail and of the pair identity
xmka secout nsink vss vss sg13_hv_nmos w=9u l=519u         ; secout sink, two halves around xmn, about 205 nA
xmkb secout nsink vss vss sg13_hv_nmos w=9u l=519u
xmn fold nsink vss vss sg13_hv_nmos w=6.2u l=368.6u        ; class a reference, about 100 nA, length nulls the offset at typical

xmsa vdd vctrl secout vss sg13_hv_nmos w=2.5u l=250u       ; shunt, two units, 250 um long so 25 nA runs at gm/I near 7
xmsb vdd vctrl secout vss sg13_hv_nmos w=2.5u l=250u
xmba out vctrl secout vss sg13_hv_nmos w=2.5u l=250u       ; bridging, four units, 2/3 of the split
xmbb out vctrl secout vss sg13_hv_nmos w=2.5u l=250u
xmbc out vctrl secout vss sg13_hv_nmos w=2.5u l=250u
xmbd out vctrl secout vss sg13_hv_nmos w=2.5u l=250u

xdaa fold fold vdd vdd sg13_hv_pmos w=6u l=250u            ; fold diode, two halves, the same width as the source so that the ratio holds over temperature
xdab fold fold vdd vdd sg13_hv_pmos w=6u l=250u
xmaa out fold vdd vdd sg13_hv_pmos w=6u l=250u             ; class a source, two halves outside the diode halves
xmab out fold vdd vdd sg13_hv_pmos w=6u l=250u
.ends
