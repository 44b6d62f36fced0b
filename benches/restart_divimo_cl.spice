* start points only; in sits at vctrl and the unit nodes start at the dump level, where the
* units steered away from in stay
.nodeset v(in)={vdd/2} v(xdut.xdac.dump)={vdd-0.87}
.nodeset v(xdut.xdac.src0)={vdd-0.87} v(xdut.xdac.src1)={vdd-0.87} v(xdut.xdac.src2)={vdd-0.87}
.nodeset v(xdut.xdac.src3)={vdd-0.87} v(xdut.xdac.src4)={vdd-0.87}
.nodeset v(xdut.xdac.snk0)={vdd-0.87} v(xdut.xdac.snk1)={vdd-0.87} v(xdut.xdac.snk2)={vdd-0.87}
.nodeset v(xdut.xdac.snk3)={vdd-0.87} v(xdut.xdac.snk4)={vdd-0.87}

* loop core
.nodeset v(xdut.xloop.gn)={vdd/2+0.9} v(xdut.xloop.gp)={vdd/2-0.58}
.nodeset v(xdut.xloop.dp)={vdd-0.83} v(xdut.xloop.dn)=0.7

* 0.1 pA per volt from every node to ground. Without it a fresh solve of some codes on some
* mismatch samples failed newton, and the fallbacks ended on a state of early power-up with
* the bias reference 10 to 25 % high; 1e14 and 1e15 ohm, and better start points, each
* mended some samples and broke others. It moves the output by 0.5 to 1 pA
.option rshunt=1e13
