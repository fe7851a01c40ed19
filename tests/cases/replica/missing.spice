* -----------------------------------------------------------------------------
* missing.spice : netlist that includes a file that is not there
* -----------------------------------------------------------------------------

.include "absent.spice"
