* flat core as the extraction names it, three devices typed for the tests
.subckt core vdd vss in out vctrl nbias
X31 copy in vdd vdd sg13_hv_pmos ad=8.16p pd=48.68u as=8.16p ps=48.68u w=24u l=30u pre_layout=0
X38 xoutput_fold nsink vss vss sg13_hv_nmos ad=2.108p pd=13.08u as=2.108p ps=13.08u w=6.2u l=0.3686m pre_layout=0
X40 xoutput_fold xoutput_fold vdd vdd sg13_hv_pmos w=6u l=0.25m pre_layout=0
X50 vss vss vss vss sg13_hv_nmos w=4u l=20u pre_layout=0
.ends core
