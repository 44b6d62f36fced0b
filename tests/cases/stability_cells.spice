* cells of the opened-top cases, the loop core with inn ahead of in
.subckt amp vdd vss inp inn gn nbias
r1 inp inn 1meg
r2 gn vss 1meg
.ends

.subckt core_cl vdd vss inn in out vctrl nbias
xamp vdd vss vctrl inn gn nbias amp
r3 gn in 1k
r4 out vss 1k
.ends

.subckt bias_cell vdd vss nbias
r5 vdd nbias 1meg
.ends
