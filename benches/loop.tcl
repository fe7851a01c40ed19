# -----------------------------------------------------------------------------
# loop.tcl : command of the loop bench, run by signoff
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] replica.tcl]
exit [replica::main loop]
