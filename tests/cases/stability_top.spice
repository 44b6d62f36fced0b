* closed top with the loop core on a continuation line
.include stability_cells.spice

.subckt top_cl vdd vss in out vctrl
xloop vdd vss in
+ in out vctrl nb core_cl
xbias vdd vss nb bias_cell ; shared bias
cw_in in vss 60f
.ends
