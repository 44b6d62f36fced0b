.subckt trim_dac vdd vss in dacref trim0 trim1 trim2 trim3 trim4 trim5

* reference and fold
xref dacref dacref vdd vdd sg13_hv_pmos w=2.83u l=17u m=77 ; 77 units wide, sources get 1/77 at equal density, an lsb near 1.3 nA
xfold ngate dacref vdd vdd sg13_hv_pmos w=2.83u l=17u m=8 ; 8 units, 10.4 nA into the nmos diode
xndio ngate ngate vss vss sg13_hv_nmos w=8.5u l=17u m=8 ; 8 units, sinks get 1/8 at equal density

* dump held near in
xdump dump dump vdd vdd sg13_hv_pmos w=1.5u l=12u ; near 0.9 V source-gate over 50 to 130 nA, like the input diode
xstand dump ngate vss vss sg13_hv_nmos w=150u l=2u ng=10 ; about 90 nA, covers the 37 nA swing, ratio uncritical

* sources
xsrc0_0 src0 dacref vdd trim_unit_p
xsrc1_0 src1 dacref vdd trim_unit_p
xsrc1_1 src1 dacref vdd trim_unit_p
xsrc2_0 src2 dacref vdd trim_unit_p
xsrc2_1 src2 dacref vdd trim_unit_p
xsrc2_2 src2 dacref vdd trim_unit_p
xsrc2_3 src2 dacref vdd trim_unit_p
xsrc3_0 src3 dacref vdd trim_unit_p
xsrc3_1 src3 dacref vdd trim_unit_p
xsrc3_2 src3 dacref vdd trim_unit_p
xsrc3_3 src3 dacref vdd trim_unit_p
xsrc3_4 src3 dacref vdd trim_unit_p
xsrc3_5 src3 dacref vdd trim_unit_p
xsrc3_6 src3 dacref vdd trim_unit_p
xsrc3_7 src3 dacref vdd trim_unit_p
xsrc4_0 src4 dacref vdd trim_unit_p
xsrc4_1 src4 dacref vdd trim_unit_p
xsrc4_2 src4 dacref vdd trim_unit_p
xsrc4_3 src4 dacref vdd trim_unit_p
xsrc4_4 src4 dacref vdd trim_unit_p
xsrc4_5 src4 dacref vdd trim_unit_p
xsrc4_6 src4 dacref vdd trim_unit_p
xsrc4_7 src4 dacref vdd trim_unit_p
xsrc4_8 src4 dacref vdd trim_unit_p
xsrc4_9 src4 dacref vdd trim_unit_p
xsrc4_10 src4 dacref vdd trim_unit_p
xsrc4_11 src4 dacref vdd trim_unit_p
xsrc4_12 src4 dacref vdd trim_unit_p
xsrc4_13 src4 dacref vdd trim_unit_p
xsrc4_14 src4 dacref vdd trim_unit_p
xsrc4_15 src4 dacref vdd trim_unit_p

* sinks
xsnk0_0 snk0 ngate vss trim_unit_n
xsnk1_0 snk1 ngate vss trim_unit_n
xsnk1_1 snk1 ngate vss trim_unit_n
xsnk2_0 snk2 ngate vss trim_unit_n
xsnk2_1 snk2 ngate vss trim_unit_n
xsnk2_2 snk2 ngate vss trim_unit_n
xsnk2_3 snk2 ngate vss trim_unit_n
xsnk3_0 snk3 ngate vss trim_unit_n
xsnk3_1 snk3 ngate vss trim_unit_n
xsnk3_2 snk3 ngate vss trim_unit_n
xsnk3_3 snk3 ngate vss trim_unit_n
xsnk3_4 snk3 ngate vss trim_unit_n
xsnk3_5 snk3 ngate vss trim_unit_n
xsnk3_6 snk3 ngate vss trim_unit_n
xsnk3_7 snk3 ngate vss trim_unit_n
xsnk4_0 snk4 ngate vss trim_unit_n
xsnk4_1 snk4 ngate vss trim_unit_n
xsnk4_2 snk4 ngate vss trim_unit_n
xsnk4_3 snk4 ngate vss trim_unit_n
xsnk4_4 snk4 ngate vss trim_unit_n
xsnk4_5 snk4 ngate vss trim_unit_n
xsnk4_6 snk4 ngate vss trim_unit_n
xsnk4_7 snk4 ngate vss trim_unit_n
xsnk4_8 snk4 ngate vss trim_unit_n
xsnk4_9 snk4 ngate vss trim_unit_n
xsnk4_10 snk4 ngate vss trim_unit_n
xsnk4_11 snk4 ngate vss trim_unit_n
xsnk4_12 snk4 ngate vss trim_unit_n
xsnk4_13 snk4 ngate vss trim_unit_n
xsnk4_14 snk4 ngate vss trim_unit_n
xsnk4_15 snk4 ngate vss trim_unit_n

* sign decode
xsignp sign_n trim5 vdd vdd sg13_hv_pmos w=0.5u l=1u ; minimum width, long enough for fA leakage
xsignn sign_n trim5 vss vss sg13_hv_nmos w=0.5u l=1u ; minimum width, long enough for fA leakage

* steering
xsteer_src0 src0 in dump trim5 trim0 vdd vss trim_steer
xsteer_src1 src1 in dump trim5 trim1 vdd vss trim_steer
xsteer_src2 src2 in dump trim5 trim2 vdd vss trim_steer
xsteer_src3 src3 in dump trim5 trim3 vdd vss trim_steer
xsteer_src4 src4 in dump trim5 trim4 vdd vss trim_steer
xsteer_snk0 snk0 in dump sign_n trim0 vdd vss trim_steer
xsteer_snk1 snk1 in dump sign_n trim1 vdd vss trim_steer
xsteer_snk2 snk2 in dump sign_n trim2 vdd vss trim_steer
xsteer_snk3 snk3 in dump sign_n trim3 vdd vss trim_steer
xsteer_snk4 snk4 in dump sign_n trim4 vdd vss trim_steer
.ends

.subckt trim_unit_p out gate vdd
xunit out gate vdd vdd sg13_hv_pmos w=2.83u l=17u ; 48 um2, 1.6 % sigma in weak inversion, for the major carry at the raised lsb
.ends

.subckt trim_unit_n out gate vss
xunit out gate vss vss sg13_hv_nmos w=8.5u l=17u ; 144 um2, 1.7 % sigma in weak inversion
.ends

.subckt trim_steer node in dump enable bit vdd vss
* select decode
xpa select enable vdd vdd sg13_hv_pmos w=0.5u l=1u ; minimum width, long enough for fA leakage
xpb select bit vdd vdd sg13_hv_pmos w=0.5u l=1u ; minimum width, long enough for fA leakage
xna select enable stack vss sg13_hv_nmos w=0.5u l=1u ; minimum width, long enough for fA leakage
xnb stack bit vss vss sg13_hv_nmos w=0.5u l=1u ; minimum width, long enough for fA leakage
xpi deselect select vdd vdd sg13_hv_pmos w=0.5u l=1u ; minimum width, long enough for fA leakage
xni deselect select vss vss sg13_hv_nmos w=0.5u l=1u ; minimum width, long enough for fA leakage

* pmos switches, both terminals near vdd - 1 V
xswin in select node vdd sg13_hv_pmos w=0.5u l=1u ; off at +1 V gate-source, one small junction on in
xswdump dump deselect node vdd sg13_hv_pmos w=0.5u l=1u ; minimum size, over 1 V overdrive
.ends
