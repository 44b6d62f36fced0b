* start points only, about 50 mV above the running levels
.nodeset v(in)={vdd-0.85} v(xdut.xdac.dump)={vdd-0.82}
.nodeset v(xdut.xdac.src0)={vdd-0.85} v(xdut.xdac.src1)={vdd-0.85} v(xdut.xdac.src2)={vdd-0.85}
.nodeset v(xdut.xdac.src3)={vdd-0.85} v(xdut.xdac.src4)={vdd-0.85}
.nodeset v(xdut.xdac.snk0)={vdd-0.85} v(xdut.xdac.snk1)={vdd-0.85} v(xdut.xdac.snk2)={vdd-0.85}
.nodeset v(xdut.xdac.snk3)={vdd-0.85} v(xdut.xdac.snk4)={vdd-0.85}
