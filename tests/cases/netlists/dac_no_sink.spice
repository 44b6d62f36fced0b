.subckt trim_dac vdd vss in dacref trim0 trim1 trim2 trim3 trim4 trim5
X0 src4 dacref vdd vdd sg13_hv_pmos w=2.83u l=17u
X1 snk3 ngate vss vss sg13_hv_nmos w=8.5u l=17u
.ends
