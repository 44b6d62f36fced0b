.subckt loop_core vdd vss in inn out vctrl nbias pbias
xamp vdd vss vctrl inn gn nbias loop_amp
xfollow vdd vss in gn gp dp dn pbias follower_stage
xmirror vdd vss dp dn out output_mirrors

* estimated wire loads
cw_in in vss 40f
cw_inn inn vss 20f
cw_gn gn vss 20f
cw_gp gp vss 20f
cw_dp dp vss 30f
cw_dn dn vss 30f
cw_out out vss 30f
.ends
