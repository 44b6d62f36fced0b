.subckt bias vdd vss nbias pbias dacref

* beta multiplier core
xm1 nbias nbias vss vss sg13_hv_nmos w=4u l=20u ; the unit itself, so nbias copies 1:1
xm2a pbias nbias rtop vss sg13_hv_nmos w=4u l=20u ; k = 4 as four separate units
xm2b pbias nbias rtop vss sg13_hv_nmos w=4u l=20u ; k = 4
xm2c pbias nbias rtop vss sg13_hv_nmos w=4u l=20u ; k = 4
xm2d pbias nbias rtop vss sg13_hv_nmos w=4u l=20u ; k = 4
xm3 nbias pbias vdd vdd sg13_hv_pmos w=4u l=20u ; unit, 1:1 mirror
xm4 pbias pbias vdd vdd sg13_hv_pmos w=4u l=20u ; the unit itself, so pbias copies 1:1

* core resistor, 10 x 134 um sets 250 nA
xrc1 rtop rc1 vss rppd w=1u l=134u
xrc2 rc1 rc2 vss rppd w=1u l=134u
xrc3 rc2 rc3 vss rppd w=1u l=134u
xrc4 rc3 rc4 vss rppd w=1u l=134u
xrc5 rc4 rc5 vss rppd w=1u l=134u
xrc6 rc5 rc6 vss rppd w=1u l=134u
xrc7 rc6 rc7 vss rppd w=1u l=134u
xrc8 rc7 rc8 vss rppd w=1u l=134u
xrc9 rc8 rc9 vss rppd w=1u l=134u
xrc10 rc9 vss vss rppd w=1u l=134u

* gate stack
xpd stk2 pbias vdd vdd sg13_hv_pmos w=4u l=20u ; one unit current into the stack
xda stk2 stk2 stk1 vss sg13_hv_nmos w=20u l=4u ; wide, weak inversion for a steep vgs
xdb stk1 stk1 vss vss sg13_hv_nmos w=20u l=4u ; same as xda

* threshold-referenced branch
xf ctop stk2 ctr vss sg13_hv_nmos w=4u l=20u ; follower, puts about one vgs across the resistor
xpc ctop ctop vdd vdd sg13_hv_pmos w=20u l=20u ; 12.5:1 against xpcs

* branch resistor, 15 x 200 um sets about 430 nA
xrt1 ctr rt1 vss rppd w=1u l=200u
xrt2 rt1 rt2 vss rppd w=1u l=200u
xrt3 rt2 rt3 vss rppd w=1u l=200u
xrt4 rt3 rt4 vss rppd w=1u l=200u
xrt5 rt4 rt5 vss rppd w=1u l=200u
xrt6 rt5 rt6 vss rppd w=1u l=200u
xrt7 rt6 rt7 vss rppd w=1u l=200u
xrt8 rt7 rt8 vss rppd w=1u l=200u
xrt9 rt8 rt9 vss rppd w=1u l=200u
xrt10 rt9 rt10 vss rppd w=1u l=200u
xrt11 rt10 rt11 vss rppd w=1u l=200u
xrt12 rt11 rt12 vss rppd w=1u l=200u
xrt13 rt12 rt13 vss rppd w=1u l=200u
xrt14 rt13 rt14 vss rppd w=1u l=200u
xrt15 rt14 vss vss rppd w=1u l=200u

* reference sum and output
xpcs dsum ctop vdd vdd sg13_hv_pmos w=1.6u l=20u ; threshold part, about 36 nA
xpps dsum pbias vdd vdd sg13_hv_pmos w=1u l=21u ; constant-gm part, about 63 nA, weight sets the tempco
xno dsum dsum vss vss sg13_hv_nmos w=4u l=20u ; matched to xnout
xnout dacref dsum vss vss sg13_hv_nmos w=4u l=20u ; output sink, long for low output conductance

* start-up
xsd sup sup vdd vdd sg13_hv_pmos w=0.5u l=100u ; drops a vgs so xsp idles near threshold
xsp skick stk2 sup vdd sg13_hv_pmos w=0.5u l=100u ; on while the stack is empty
xsn skick nbias vss vss sg13_hv_nmos w=4u l=20u ; one unit, outruns xsp once the core runs
xsk pbias skick vss vss sg13_hv_nmos w=4u l=2u ; kick, pulls pbias down

.ends
