* top deck that pulls in a second definition of core through a nested include
.include cells_single.spice
.include level_above.spice
xdut a b core
.end
