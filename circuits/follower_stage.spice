.subckt follower_stage vdd vss in gn gp dp dn pbias

* followers
xmn dp gn in vss sg13_hv_nmos w=40u l=2u ; weak inversion at 300 nA, five times xbn
xmp dn gp in in sg13_hv_pmos w=40u l=2u ; well on in for no body effect, five times xbp

* battery
* xbn takes its current from vdd and xbs returns the same current, so the chain draws nothing from gn
xbn vdd gn mid vss sg13_hv_nmos w=8u l=2u ; matched to xmn, source near in so the body effect matches too
xbp gp gp mid mid sg13_hv_pmos w=8u l=2u ; matched to xmp, well on its source like xmp
xbs gp battery vss vss sg13_hv_nmos w=4u l=80u ; 1:1 with xbd

* battery reference
* the sink's gate gets a diode of its own because gp slews by volts at power-up while xbs is in
* triode, and its channel capacitance on nbias upset the bias reference
xbf battery pbias vdd vdd sg13_hv_pmos w=4u l=80u ; a quarter of the bias unit, about 63 nA, so iq is near 300 nA
xbd battery battery vss vss sg13_hv_nmos w=4u l=80u ; diode for xbs
.ends
