* top deck, every cell defined once
.include cells_single.spice
xdut a b core
.end
