.subckt core vdd vss in out vctrl nbias
xinput vdd vss in copy input_stage
xpair vdd vss vctrl in copy nbias firstout nsink unbalanced_pair
xoutput vdd vss vctrl firstout nsink out output_stage
.ends
