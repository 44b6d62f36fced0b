.subckt unbalanced_pair vss vctrl in copy nbias firstout
xm7a in vctrl tail vss sg13_hv_nmos w=24u l=48u     ; saturated half, two units, wide so the pair sits near weak inversion and its current identity holds over temperature
xm7b in vctrl tail vss sg13_hv_nmos w=24u l=48u
xm8a copy vctrl tail vss sg13_hv_nmos w=24u l=48u   ; triode half, same two units
xm8b copy vctrl tail vss sg13_hv_nmos w=24u l=48u
xm9 firstout vctrl copy vss sg13_hv_nmos w=24u l=48u  ; level device, one unit, a = 1/2
xm10 tail nbias vss vss sg13_hv_nmos w=48u l=30u    ; tail sink, 8 bias units by w/l, about 2.1 uA, long for 0.2 % against the copy ratio
cw_tail tail vss 20f
.ends
