* -----------------------------------------------------------------------------
* include.spice : netlist that holds the island only by an include
* -----------------------------------------------------------------------------

.include "netlist.spice"
