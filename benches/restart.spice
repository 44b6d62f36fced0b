* code sweeps restart every code from these nodesets as the outer sweep of a nested dc. a
* plain step that turns a steering cell off raises select one newton iterate before deselect
* falls, both switches are off, the unit node floats, and without limiting in the psp model
* the iterates run tens of volts off until ngspice falls back to gmin stepping from zero
vrestart restart 0 0
rrestart restart 0 1k

* start points only, about 50 mV above the running levels
.nodeset v(in)={vdd-0.85} v(xdut.xdac.dump)={vdd-0.82}
.nodeset v(xdut.xdac.src0)={vdd-0.85} v(xdut.xdac.src1)={vdd-0.85} v(xdut.xdac.src2)={vdd-0.85}
.nodeset v(xdut.xdac.src3)={vdd-0.85} v(xdut.xdac.src4)={vdd-0.85}
.nodeset v(xdut.xdac.snk0)={vdd-0.85} v(xdut.xdac.snk1)={vdd-0.85} v(xdut.xdac.snk2)={vdd-0.85}
.nodeset v(xdut.xdac.snk3)={vdd-0.85} v(xdut.xdac.snk4)={vdd-0.85}

* sparse orders the matrix again at every restart
.option klu
