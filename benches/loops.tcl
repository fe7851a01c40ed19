# -----------------------------------------------------------------------------
# loops.tcl : command of the loops bench, run by signoff
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] replica.tcl]
exit [replica::main loops]
