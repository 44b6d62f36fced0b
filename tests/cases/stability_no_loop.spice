* a top without a loop core
.include stability_cells.spice

.subckt top_cl vdd vss in out vctrl
xbias vdd vss nb bias_cell
r6 in out 1k
.ends
