* trim_dac as a flat extraction gives it, devices renumbered
.subckt trim_dac vdd vss in dacref trim0 trim1 trim2 trim3 trim4 trim5
X0 vdd dacref src4 vdd sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=2.8u l=17u
X1 src3 dacref vdd vdd sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=2.83u l=17u
X2 vdd dacref src4 vdd sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=2.83u l=17u
X3 src4 dacref vdd vdd sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=2.83u l=17u
X4 snk4 ngate vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=8.5u l=17u
X5 ngate ngate vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=8.5u l=17u
C0 src4 vss 2f
.ends
