* a top that already has a net named inn
.include stability_cells.spice

.subckt top_cl vdd vss in out vctrl
xloop vdd vss in in out vctrl inn core_cl
xbias vdd vss inn bias_cell
.ends
