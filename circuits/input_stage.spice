.subckt input_stage vdd vss in copy
xp1a in in vdd vdd sg13_hv_pmos w=24u l=30u    ; input diode, two units, wide for gm near 10 uS, which keeps rin near 85 kohm
xp1b in in vdd vdd sg13_hv_pmos w=24u l=30u
xp2 copy in vdd vdd sg13_hv_pmos w=24u l=30u    ; copy, one unit, k = 1/2 of the diode
.ends
