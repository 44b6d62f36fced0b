* the top defined here and again in the included file
.include stability_top.spice

.subckt top_cl vdd vss in out vctrl
xloop vdd vss in in out vctrl nb core_cl
.ends
