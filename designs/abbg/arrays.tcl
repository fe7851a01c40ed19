# -----------------------------------------------------------------------------
# arrays.tcl : builds the DAC mirror array and the input pair
# -----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root portil]
package require portil

set out [file normalize [expr {[info exists env(PORTIL_MAG)] ? $env(PORTIL_MAG) : [file join $root build mag]}]]
file mkdir $out

# =============================================================================
# Parameters
# =============================================================================

# tiles to guard ring, nm
set clearance 300

# DAC reference first, then the weights 1 to 16
set dac_ratios {16 1 2 4 8 16}
set dac_pins   {D1 REF D2 I1 D3 I2 D4 I4 D5 I8 D6 I16 G G S S}
set pair_pins  {DA D1 GA REF DB D2 GB IN S TAIL}

proc um {nm} { return [format %.3f [expr {$nm / 1000.0}]] }
proc nm {um} { return [expr {round($um * 1000.0)}] }

# =============================================================================
# Structure in a guard ring, its pins renamed and the ring as the body pin
# =============================================================================

proc ringed {name structure ring_type names body} {
    global clearance created

    lassign [lmap value [portil::tiles $structure] {nm $value}] x0 y0 x1 y1
    set box [list [expr {$x0 - $clearance}] [expr {$y0 - $clearance}] [expr {$x1 + $clearance}] [expr {$y1 + $clearance}]]
    set ring [portil::guard_ring [lmap value $box {um $value}] $ring_type]
    set band $portil::ring_width

    cellname create $name
    load $name
    portil::place $structure 0 0
    portil::place $ring [um [lindex $box 0]] [um [lindex $box 1]]

    set index 1
    foreach {old new} $names {
        lassign [dict get [portil::pins $structure] $old] layer px0 py0 px1 py1
        portil::pin $new $layer [nm $px0] [nm $py0] [nm $px1] [nm $py1] $index
        incr index
    }
    set left [expr {[lindex $box 0] - $band}]
    set middle [expr {($y0 + $y1) / 2}]
    portil::pin $body metal1 $left [expr {$middle - $band / 2}] [lindex $box 0] [expr {$middle + $band / 2}] $index

    lappend created $structure $ring $name
}

# =============================================================================
# Build and save
# =============================================================================

# Magic goes on with status 0 after an error in a script, so the build
# catches its own errors and exits 1.
if {[catch {
    set created {}
    ringed portil_dac_mirror [portil::mirror portil_dacunit $dac_ratios] ptap $dac_pins B
    ringed portil_input_pair [portil::abba portil_thickpunit portil_thickpunit 2] mvntap $pair_pins VDDBB

    foreach cell $created {
        load $cell
        save [file join $out $cell]
    }
} message]} {
    puts stderr "arrays.tcl: $message"
    exit 1
}
quit -noprompt
