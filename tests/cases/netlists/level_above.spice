.include cells_other.spice
.subckt divimo a b
xcore a b core
.ends
