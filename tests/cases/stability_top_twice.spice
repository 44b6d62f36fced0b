* two loop cores in the top
.include stability_cells.spice

.subckt top_cl vdd vss in out vctrl
xloop vdd vss in in out vctrl nb core_cl
xspare vdd vss in in out vctrl nb core_cl
xbias vdd vss nb bias_cell
.ends
