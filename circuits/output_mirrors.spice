.subckt output_mirrors vdd vss dp dn out

* copy of dp, folded to sink from out
xdp dp dp vdd vdd sg13_hv_pmos w=2u l=100u m=30 ; 30 units, long for moderate inversion at 10 nA a unit
xcp foldn dp vdd vdd sg13_hv_pmos w=2u l=100u ; one unit for 1/30
xdn2 foldn foldn vss vss sg13_hv_nmos w=4u l=300u ; 1200 um2, paid twice rather than 31 times, so the matching area goes here
xcr out foldn vss vss sg13_hv_nmos w=4u l=300u ; 1:1 with xdn2

* copy of dn, folded to source into out
xdn dn dn vss vss sg13_hv_nmos w=2u l=200u m=30 ; 30 units, twice the pmos length for the same inversion
xcn foldp dn vss vss sg13_hv_nmos w=2u l=200u ; one unit for 1/30
xdp2 foldp foldp vdd vdd sg13_hv_pmos w=4u l=200u ; 800 um2, the pmos matches better than the nmos
xcq out foldp vdd vdd sg13_hv_pmos w=4u l=200u ; 1:1 with xdp2
.ends
