# -----------------------------------------------------------------------------
# run.tcl : DAC reference node time constant at the nine points
# -----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches ngspice.tcl]
source [file join $root designs abbg programming.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh study/mirror/run.tcl FOLDER NETLIST"
    exit 2
}
lassign $argv folder netlist
set library [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech combined sky130.lib.spice]
set table [programming::load [file join $root designs abbg programming.tsv] [file join $root signoff abbg.limits.toml]]
file mkdir $folder

# decks
set decks {}
foreach point [dict keys $table] {
    lassign $point process temperature
    set iin [dict get $table $point iin]
    set name [file join [file normalize $folder] ${process}_$temperature]
    ngspice::fill [file join $here reference.sp] $name.sp [list \
        @LIBRARY@ $library @PROCESS@ $process @TEMPERATURE@ $temperature @IIN@ $iin \
        @INCLUDES@ [ngspice::includes [list $netlist]] @OUTPUT@ $name.txt]
    lappend decks $name.sp
}
ngspice::batch $decks 2

# summary, um and us
set summary [open [file join $folder summary.txt] w]
puts $summary [format "%-8s %6s %10s %8s %12s %10s" process temp iin gate_v resistance_M tau_us]
foreach point [dict keys $table] {
    lassign $point process temperature
    lassign [lindex [ngspice::read_table [file join $folder ${process}_$temperature.txt] {gate low pole tau} 1] 0] gate low pole tau
    puts $summary [format "%-8s %6s %10s %8.4f %12.3f %10.3f" $process $temperature [dict get $table $point iin] $gate [expr {$low / 1e6}] [expr {$tau * 1e6}]]
}
close $summary
puts [read [open [file join $folder summary.txt]]]
