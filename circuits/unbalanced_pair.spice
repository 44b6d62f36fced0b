.subckt unbalanced_pair vdd vss vctrl in copy nbias firstout nsink
xm7a in vctrl tail vss sg13_hv_nmos w=24u l=48u     ; saturated half, two units, wide so the pair sits near weak inversion and its current identity holds over temperature
xm7b in vctrl tail vss sg13_hv_nmos w=24u l=48u
xm8a copy vctrl tail vss sg13_hv_nmos w=24u l=48u   ; triode half, same two units
xm8b copy vctrl tail vss sg13_hv_nmos w=24u l=48u
xm9 firstout vctrl copy vss sg13_hv_nmos w=24u l=48u  ; level device, one unit, a = 1/2

* sink reference
xmc pref nbias vss vss sg13_hv_nmos w=4u l=20u      ; one bias unit, about 250 nA
xpr pref pref vdd vdd sg13_hv_pmos w=4u l=20u       ; 1:1 fold
xpc nsink pref vdd vdd sg13_hv_pmos w=4u l=20u
xnr nsink nsink vss vss sg13_hv_nmos w=8u l=188u    ; strong inversion, gm/I near 5, so the sinks copy it with half the error of a bias unit copy

xm10 tail nsink vss vss sg13_hv_nmos w=26u l=70u    ; tail sink, about 2.3 uA, keeps 0.28 V above saturation at slow_cold
.ends
