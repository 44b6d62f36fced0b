* code sweeps restart every code from the nodesets of the top cell's own restart file, as the
* outer sweep of a nested dc. a plain step that turns a steering cell off raises select one
* newton iterate before deselect falls, both switches are off, the unit node floats, and
* without limiting in the psp model the iterates run tens of volts off until ngspice falls
* back to gmin stepping from zero
vrestart restart 0 0
rrestart restart 0 1k

* sparse orders the matrix again at every restart
.option klu
