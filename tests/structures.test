# -----------------------------------------------------------------------------
# structures.test : ABBA pairs, mirror arrays and their leaf cells
# -----------------------------------------------------------------------------

namespace import tcltest::*

# The helpers attempt, placements, devices and drc_errors come from
# portil.test, which the suite sources first.

source [file join $root checks centroid.tcl]

# Path of CELL saved under the scratch folder, saved once
proc saved {cell} {
    set folder [file join $::scratch placements]
    file mkdir $folder
    set path [file join $folder $cell.mag]
    if {![file exists $path]} {
        set previous [cellname list self]
        load $cell
        save [file rootname $path]
        portil::close_cell $previous
    }
    return $path
}

# Placements of CELL as {id group x_um y_um}, tile centres, read by the
# centroid check's own reader
proc named {cell} {
    centroid::placements [saved $cell]
}

# Slots of each group in a mirror, as {column row} of its tiles
proc slots {cell pitch height} {
    set found {}
    foreach placement [named $cell] {
        lassign $placement id group x y
        dict lappend found $group [list [expr {int(floor($x / $pitch))}] [expr {int(floor($y / $height))}]]
    }
    return $found
}

# STRUCTURE with its tiles WIDTH by HEIGHT um in a ring of TYPE, clear of
# the tiles by 0.3 um
proc ringed {name structure width height type} {
    set box [list -0.3 -0.3 [expr {$width + 0.3}] [expr {$height + 0.3}]]
    set ring [portil::guard_ring $box $type]
    set previous [cellname list self]
    cellname create $name
    load $name
    portil::place $structure 0 0
    portil::place $ring -0.3 -0.3
    portil::close_cell $previous
    return $name
}

# A row of COUNT units of LEAF in a ring of TYPE
proc ringed_row {name leaf count type} {
    lassign [portil::leaf_size $leaf] pitch height
    return [ringed $name [portil::row $leaf $count] [expr {($count + 2) * $pitch}] $height $type]
}

# Net triples {gate, drain and source in order} of the devices of CELL
# flattened, counted
proc net_counts {cell} {
    set previous [cellname list self]
    load $cell
    flatten ${cell}_flat
    portil::close_cell $previous
    set nets {}
    foreach line [devices ${cell}_flat] {
        lassign $line - drain gate source
        dict incr nets [concat $gate [lsort [list $drain $source]]]
    }
    return [lsort -stride 2 -index 0 $nets]
}

# =============================================================================
# Leaf cells
# =============================================================================

foreach {unit device w l} {
    portil_dacunit    sky130_fd_pr__nfet_01v8       0.5 2
    portil_thicknunit sky130_fd_pr__nfet_g5v0d10v5  1   2
    portil_thickpunit sky130_fd_pr__pfet_g5v0d10v5  2   1
} {
    test leaf-$unit "$unit extracts as one $device of W $w and L $l" -body {
        set found [devices $unit]
        set line [lindex $found 0]
        list [llength $found] [lindex $line 5] [lsearch -inline $line w=*] [lsearch -inline $line l=*]
    } -result [list 1 $device w=$w l=$l]

    set dummy [dict get $portil::dummy_of $unit]
    test leaf-$dummy-off "the $dummy drain, gate and source are one net, the same device as $unit" -body {
        set line [lindex [devices $dummy] 0]
        list [llength [lsort -unique [lrange $line 1 3]]] [lindex $line 5] [lsearch -inline $line w=*] [lsearch -inline $line l=*]
    } -result [list 1 $device w=$w l=$l]

    test leaf-$unit-size "$unit and $dummy share a tile" -body {
        expr {[portil::leaf_size $unit] eq [portil::leaf_size $dummy]}
    } -result 1
}

foreach {unit type} {portil_dacunit ptap portil_thicknunit mvptap portil_thickpunit mvntap} {
    test leaf-$unit-alone "one $unit between its dummies in a $type ring passes Magic's full rules" -body {
        drc_errors [ringed_row ${unit}_alone $unit 1 $type]
    } -result {}

    test leaf-$unit-row "a row of three $unit in a $type ring passes Magic's full rules" -body {
        drc_errors [ringed_row ${unit}_three $unit 3 $type]
    } -result {}
}

test leaf-bare-row-latchup {a bare row of three portil_nunit fails only the latch-up rules} -body {
    set found {}
    foreach {why boxes} [drc_errors [portil::row portil_nunit 3]] {
        lappend found $why
    }
    lsort $found
} -result {{N-diff distance to P-tap must be < 15.0um (LU.2)}}

# =============================================================================
# portil::abba
# =============================================================================

test abba-unknown-cell-a {an unknown first unit is refused and leaves no cell} -body {
    attempt { portil::abba portil_qunit portil_thickpunit 2 }
} -match glob -result {1 {portil::abba: CELLA names no unit leaf with drain and gate pads: "portil_qunit"*} {}}

test abba-unknown-cell-b {an unknown second unit is refused and leaves no cell} -body {
    attempt { portil::abba portil_thickpunit portil_qunit 2 }
} -match glob -result {1 {portil::abba: CELLB names no unit leaf with drain and gate pads: "portil_qunit"*} {}}

test abba-rail-unit {a unit whose drain is a rail cannot be paired} -body {
    attempt { portil::abba portil_nunit portil_nunit 2 }
} -match glob -result {1 {portil::abba: CELLA names no unit leaf with drain and gate pads: "portil_nunit"*} {}}

test abba-tiles-differ {units of two tile sizes are refused} -body {
    attempt { portil::abba portil_thickpunit portil_dacunit 2 }
} -result {1 {portil::abba: CELLB has a tile of 3.2 by 2.3 um, not the 2.4 by 3.8 um of portil_thickpunit} {}}

foreach {name count} {zero 0 odd 3 one 1 negative -2 fraction 2.5 text two} {
    test abba-count-$name "count $count is refused and leaves no cell" -body {
        attempt [list portil::abba portil_thickpunit portil_thickpunit $count]
    } -result [list 1 "portil::abba: COUNT must be an even number of units of each device, 2 or more, not \"$count\"" {}]
}

test abba-count-missing {a missing count is refused} -body {
    attempt { portil::abba portil_thickpunit portil_thickpunit }
} -match glob -result {1 {wrong # args: should be "portil::abba cell_a cell_b count"} {}}

test abba-order {A B B A between a dummy at each end, at one pitch} -body {
    set found [lsort -real -index 2 [named [portil::abba portil_thickpunit portil_thickpunit 2]]]
    list [lmap placement $found {lindex $placement 1}] [lmap placement $found {format %.1f [lindex $placement 2]}]
} -result {{dummy A B B A dummy} {1.2 3.6 6.0 8.4 10.8 13.2}}

test abba-order-four {count 4 repeats the quad} -body {
    set found [lsort -real -index 2 [named [portil::abba portil_thicknunit portil_thicknunit 4]]]
    lmap placement $found {lindex $placement 1}
} -result {dummy A B B A A B B A dummy}

test abba-pins {a pair has a pin for each drain and gate and one for the sources} -body {
    lsort [dict keys [portil::pins [portil::abba portil_thickpunit portil_thickpunit 2]]]
} -result {DA DB GA GB S}

test abba-nets {A's and B's drains and gates each reach their own pin} -body {
    net_counts [portil::abba portil_dacunit portil_dacunit 2]
} -result {{GA DA S} 2 {GB DB S} 2 {S S S} 2}

# =============================================================================
# portil::mirror
# =============================================================================

test mirror-unknown-cell {an unknown unit is refused and leaves no cell} -body {
    attempt { portil::mirror portil_qunit {1 2} }
} -match glob -result {1 {portil::mirror: CELL names no unit leaf with drain and gate pads: "portil_qunit"*} {}}

test mirror-empty {an empty list of ratios is refused} -body {
    attempt { portil::mirror portil_dacunit {} }
} -result {1 {portil::mirror: RATIOS must be a list of one or more positive integers, not ""} {}}

set garbled "1 \{2"
test mirror-garbled {a list that does not parse is refused} -body {
    attempt { portil::mirror portil_dacunit $garbled }
} -result [list 1 "portil::mirror: RATIOS must be a list of one or more positive integers, not \"$garbled\"" {}]

foreach {name ratio} {zero 0 negative -1 fraction 1.5 text two} {
    test mirror-ratio-$name "a ratio of $ratio is refused and leaves no cell" -body {
        attempt [list portil::mirror portil_dacunit [list 1 $ratio 2]]
    } -result [list 1 "portil::mirror: RATIOS holds \"$ratio\", which is not a positive integer" {}]
}

test mirror-too-many-groups {seven groups are one more than the DAC tile can strap} -body {
    attempt { portil::mirror portil_dacunit {1 1 1 1 1 1 1} }
} -result {1 {portil::mirror: RATIOS has 7 groups, but a tile of portil_dacunit holds straps for 6 and the gate} {}}

test mirror-dac-counts {the DAC array holds each group's count in a 7 x 7 grid in a border of dummies} -body {
    set found [slots [portil::mirror portil_dacunit {16 1 2 4 8 16}] 3.2 2.3]
    lmap group {D1 D2 D3 D4 D5 D6 dummy} {llength [dict get $found $group]}
} -result {16 1 2 4 8 16 34}

test mirror-dac-border {every slot of the border is a dummy} -body {
    set found [slots [portil::mirror portil_dacunit {16 1 2 4 8 16}] 3.2 2.3]
    set border {}
    foreach group [dict keys $found] {
        foreach slot [dict get $found $group] {
            lassign $slot column row
            if {$column == 0 || $row == 0 || $column == 8 || $row == 8} {
                lappend border $group
            }
        }
    }
    list [llength $border] [lsort -unique $border]
} -result {32 dummy}

test mirror-dac-symmetric {each group maps onto itself under a half turn about the centre} -body {
    set found [slots [portil::mirror portil_dacunit {16 1 2 4 8 16}] 3.2 2.3]
    set broken {}
    dict for {group members} $found {
        foreach slot $members {
            lassign $slot column row
            if {[list [expr {8 - $column}] [expr {8 - $row}]] ni $members} {
                lappend broken $group
            }
        }
    }
    lsort -unique $broken
} -result {}

test mirror-dac-centre {the group of one unit takes the centre slot} -body {
    dict get [slots [portil::mirror portil_dacunit {16 1 2 4 8 16}] 3.2 2.3] D2
} -result {{4 4}}

test mirror-pins {a mirror has a pin for each group, the gate and the sources} -body {
    lsort [dict keys [portil::pins [portil::mirror portil_dacunit {2 4}]]]
} -result {D1 D2 G S}

test mirror-nets {each unit's drain reaches its group's pin and every gate G} -body {
    net_counts [portil::mirror portil_dacunit {1 2}]
} -result {{G D1 S} 1 {G D2 S} 2 {S S S} 12}

# D2 sits one row under the centre, so its centroid is 2.3 um off.
test mirror-odd-pair {two groups of odd count cannot share the centre, so one is left off it} -body {
    set found [slots [portil::mirror portil_dacunit {1 1 2}] 3.2 2.3]
    list [dict get $found D1] [dict get $found D2]
} -result {{{2 2}} {{2 1}}}

test mirror-clean {the DAC array in a p+ ring passes Magic's full rules} -body {
    set mirror [portil::mirror portil_dacunit {16 1 2 4 8 16}]
    drc_errors [ringed dac_mirror_probe $mirror {*}[lrange [portil::tiles $mirror] 2 3] ptap]
} -result {}

test abba-clean {the thick pair in a thick n+ ring passes Magic's full rules} -body {
    set pair [portil::abba portil_thickpunit portil_thickpunit 2]
    drc_errors [ringed pair_probe $pair {*}[lrange [portil::tiles $pair] 2 3] mvntap]
} -result {}

test structure-unknown {pins of a cell that no procedure built is refused} -body {
    attempt { portil::pins portil_nunit }
} -result {1 {portil::pins: CELL names no structure built in this session: "portil_nunit"} {}}

test tiles-unknown {tiles of a cell that no procedure built is refused} -body {
    attempt { portil::tiles portil_nunit }
} -result {1 {portil::tiles: CELL names no structure built in this session: "portil_nunit"} {}}

# =============================================================================
# Thick rings
# =============================================================================

foreach type {mvptap mvntap} {
    test ring-minimum-$type "a $type ring around the smallest box passes Magic's full rules" -body {
        drc_errors [portil::guard_ring {0 0 0.35 0.35} $type]
    } -result {}
}

# =============================================================================
# Centroids of built structures
# =============================================================================

# Offsets of CELL from the centroid check
proc centred {cell} {
    centroid::offsets [saved $cell]
}

test centroid-dac-mirror {every group of the DAC array shares the array's centre} -body {
    set found {}
    dict for {group values} [centred [portil::mirror portil_dacunit {16 1 2 4 8 16}]] {
        lappend found $group [lindex $values 2]
    }
    set found
} -result {D1 0.0 D2 0.0 D3 0.0 D4 0.0 D5 0.0 D6 0.0}

test centroid-abba {A and B of a pair share the row's centre} -body {
    centred [portil::abba portil_thickpunit portil_thickpunit 2]
} -result {A {0.0 0.0 0.0} B {0.0 0.0 0.0}}

# By hand: the 3 x 3 grid of {1 1 2} in its border is 5 x 5 tiles of 3.2 x
# 2.3 um, centred on 8.0 5.75. D2 sits in tile (2, 1), centred on 8.0
# 3.45, so it is 2.3 um under the centre. D1 takes the centre and D3 the
# slots left and right of it.
test centroid-odd-pair {the group left off the centre is one row low} -body {
    set found [centred [portil::mirror portil_dacunit {1 1 2}]]
    lmap group {D1 D2 D3} {lmap value [dict get $found $group] {format %.4f $value}}
} -result {{0.0000 0.0000 0.0000} {0.0000 -2.3000 2.3000} {0.0000 0.0000 0.0000}}
