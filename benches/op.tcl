# -----------------------------------------------------------------------------
# op.tcl : command of the op bench, run by signoff
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] generator.tcl]
exit [generator::main]
