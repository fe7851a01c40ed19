# -----------------------------------------------------------------------------
# pkgIndex.tcl : package index of portil
# -----------------------------------------------------------------------------
package ifneeded portil 0.1 [list source [file join $dir portil.tcl]]
