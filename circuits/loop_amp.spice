.subckt loop_amp vdd vss inp inn gn nbias

* push half
xfa vdd inn ana vss sg13_hv_nmos w=300u l=2u ; 3000 times xxa in w/l, so xxa idles near 0.2 nA for 10 nS in all
xxa pushd inp ana vss sg13_hv_nmos w=2u l=40u ; w/l 1/20 still carries 200 nA at 0.5 V of error, 80 um2 for matching
xsa ana nbias vss vss sg13_hv_nmos w=4u l=20u ; one bias unit, caps the push current
xpd pushd pushd vdd vdd sg13_hv_pmos w=8u l=8u ; square, so a full bias unit leaves under 0.1 V of drop at gn
xpc gn pushd vdd vdd sg13_hv_pmos w=8u l=8u ; 1:1 push mirror

* pull half, the same devices as the push half, so the two systematic offsets cancel
xfb vdd inp anb vss sg13_hv_nmos w=300u l=2u ; as xfa
xxb gn inn anb vss sg13_hv_nmos w=2u l=40u ; as xxa, pulls gn without a mirror
xsb anb nbias vss vss sg13_hv_nmos w=4u l=20u ; one bias unit, caps the pull current

* compensation, 20 pf of mim in four plates
xcca gn vss cap_cmim w=58u l=58u ; 5 pF
xccb gn vss cap_cmim w=58u l=58u ; 5 pF
xccc gn vss cap_cmim w=58u l=58u ; 5 pF
xccd gn vss cap_cmim w=58u l=58u ; 5 pF
.ends
