.subckt core vdd vss in out vctrl nbias
xinput vdd vss in copy input_stage
xpair vss vctrl in copy nbias firstout unbalanced_pair
xoutput vdd vss vctrl firstout nbias out output_stage
.ends
