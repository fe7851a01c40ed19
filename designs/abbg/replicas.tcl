# -----------------------------------------------------------------------------
# replicas.tcl : builds the N and P replica arrays
# -----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root portil]
package require portil

set out [file normalize [expr {[info exists env(PORTIL_MAG)] ? $env(PORTIL_MAG) : [file join $root build mag]}]]
file mkdir $out

# =============================================================================
# Array parameters, nm
# =============================================================================

set rows        4
set per_row     16
set clearance   300
set strap       260
set pin_reach   600

# Straps end 30 nm past the centre of their last via plus its half width,
# because metal 2 must enclose a via by 85 nm on two adjacent sides.
set strap_end   160
set slot_of     {S 7 D 8 G 9}

proc um {nm} { return [format %.3f [expr {$nm / 1000.0}]] }
proc nm {um} { return [expr {round($um * 1000.0)}] }

# =============================================================================
# Replica array: rows of units in a body ring, pins D G S B
# =============================================================================

proc replica {name unit dummy ring_type} {
    global rows per_row clearance strap strap_end pin_reach slot_of created

    lassign [portil::leaf_size $unit] pitch_um height_um
    set pitch  [nm $pitch_um]
    set height [nm $height_um]
    set row    [portil::row $unit $per_row]
    set width  [expr {($per_row + 2) * $pitch}]
    set top    [expr {$rows * $height}]

    set box  [list -$clearance -$clearance [expr {$width + $clearance}] [expr {$top + $clearance}]]
    set ring [portil::guard_ring [lmap value $box {um $value}] $ring_type]
    set band $portil::ring_width
    set ring_low  [expr {-$clearance - $band / 2}]
    set ring_high [expr {$top + $clearance + $band / 2}]
    set outside_low  [expr {-$clearance - $band - $pin_reach}]
    set outside_high [expr {$top + $clearance + $band + $pin_reach}]

    cellname create $name
    load $name
    for {set index 0} {$index < $rows} {incr index} {
        portil::place $row 0 [um [expr {$index * $height}]]
    }
    portil::place $ring [um -$clearance] [um -$clearance]

    # dummy straps to the ring
    foreach slot [list 0 [expr {$per_row + 1}]] {
        set x [expr {$slot * $pitch + $pitch / 2}]
        portil::paint_nm metal2 [expr {$x - $strap / 2}] [expr {$ring_low - $strap_end}] [expr {$x + $strap / 2}] [expr {$ring_high + $strap_end}]
        portil::via $x $ring_low
        portil::via $x $ring_high
        for {set index 0} {$index < $rows} {incr index} {
            portil::via $x [expr {$index * $height + [nm [portil::track $dummy B]]}]
        }
    }

    # unit straps, S leaving below and D and G above
    set index 1
    foreach net {D G S} {
        set x [expr {[dict get $slot_of $net] * $pitch + $pitch / 2}]
        set first [expr {[nm [portil::track $unit $net]] - $strap_end}]
        set last  [expr {($rows - 1) * $height + [nm [portil::track $unit $net]] + $strap_end}]
        if {$net eq "S"} {
            set first $outside_low
        } else {
            set last $outside_high
        }
        portil::paint_nm metal2 [expr {$x - $strap / 2}] $first [expr {$x + $strap / 2}] $last
        for {set row_index 0} {$row_index < $rows} {incr row_index} {
            portil::via $x [expr {$row_index * $height + [nm [portil::track $unit $net]]}]
        }
        set end [expr {$net eq "S" ? $first : $last - $strap}]
        portil::pin $net metal2 [expr {$x - $strap / 2}] $end [expr {$x + $strap / 2}] [expr {$end + $strap}] $index
        incr index
    }

    # body pin on the ring
    set left [expr {-$clearance - $band}]
    set middle [expr {$top / 2}]
    portil::pin B metal1 $left [expr {$middle - $band / 2}] [expr {-$clearance}] [expr {$middle + $band / 2}] $index

    lappend created $row $ring $name
}

# =============================================================================
# Build and save
# =============================================================================

# Magic goes on with status 0 after an error in a script, so the build
# catches its own errors and exits 1.
if {[catch {
    set created {}
    replica portil_nrep portil_nunit portil_ndummy ptap
    replica portil_prep portil_punit portil_pdummy ntap

    foreach cell $created {
        load $cell
        save [file join $out $cell]
    }
} message]} {
    puts stderr "replicas.tcl: $message"
    exit 1
}
quit -noprompt
